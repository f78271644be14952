"""Held output noise from the track and hold .noise runs.

ngspice has no periodic noise analysis, so this is an estimate. X keeps its charge
when S4 opens, so the held output is the bottom plate's sampled level plus k times
X's move between the sampling instant and the read, with k = 1 + Cp/Cs. The track
run therefore integrates v(b) - k v(x), with k read from a vcm move held across two
sampling instants in the same deck. The hold run integrates the output noise that
the converter samples. The two are uncorrelated and add in power.

Each run also lists every noise source's integrated term (ngspice keeps them when
.noise is given its points-per-summary argument). The terms are grouped by stage
so that the budget can be read against the run.
"""

import os
import re
import sys

import numpy as np

from censettle import measure, stimulus
from censettle.benches.held import READ_LEAD, edge_near
from censettle.waves import column, read_table, report, run_folder, supply

F_LOW, F_HIGH = 1e3, 10e9
CS = 5 * 2e-15 * (23.4 + 0.3) ** 2     # five 23.4 um MIM plates
LINEAR_WINDOW = 0.05     # V, X from vcm
TERM_AGREEMENT = 0.02    # the terms must add to the total within this, in power

# X'S CHARGE WEIGHT
TRACK_WEIGHTS = (1.0, 1.5, 2.0)     # xweight of the deck's three track runs
WEIGHT_SCHEDULE = stimulus.schedule([0.9] * 6)
WEIGHT_SAMPLES = (2, 3, 4, 5)       # vcm is moved across the sampling instants of 3 and 4
SAMPLE_LEAD = 1e-9       # X is read this long before phi1e falls, ahead of S4's charge
MIN_MOVE = 2e-3          # V, the largest move of X must reach this
FIT_RESIDUAL = 0.02      # of the largest weighted move
WEIGHT_RANGE = (1.0, 3.0)     # Cp from nothing to twice Cs

STAGES = ("first_stage", "second_stage", "bias", "trim", "switches", "sources")
SECOND_STAGE = ("xm6", "xm7", "xrs6", "xcl")
SECOND_STAGE_NETS = {"vout", "s6"}     # an extracted device is named after its nets (layout/merge.py)
CELL_STAGES = {"xbias": "bias", "xrtrim": "trim", "xccomp": "trim",
               "xsampler": "switches", "xclkgen": "switches"}
TERM = re.compile(r"^onoise_total(?P<name>\S*)\s*=\s*(?P<value>\S+)\s*$")


def spectrum(path):
    if not path.is_file():
        raise ValueError(f"no noise spectrum {path}")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2:
        raise ValueError(f"{path}: expected frequency and density columns")
    return rows[:, 0], rows[:, 1]


def check_linear(path):
    """The amplifier must hold X at vcm in the operating point, or the spectrum is that of a railed stage."""
    if not path.is_file():
        raise ValueError(f"no operating point {path}")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (1, 4):
        raise ValueError(f"{path}: expected one row of x and vcm")
    x, vcm = rows[0, 1], rows[0, 3]
    if abs(x - vcm) > LINEAR_WINDOW:
        raise ValueError(f"{path}: X sits {x - vcm:+.3f} V from vcm, so the amplifier is not linear")


def read_terms(path):
    """Integrated output noise of each source (V rms) from `print all` of the summary plot.

    ngspice lists a device's total and then its parts (channel, flicker, gate,
    body and series resistances; thermal and flicker for a resistor). A part is a
    name that extends another listed name by "." or "_" and is dropped. The
    device totals must add up to the printed total in power.
    """
    if not path.is_file():
        raise ValueError(f"no noise terms {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = TERM.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group("value"))
        except ValueError:
            raise ValueError(f"{path}: unreadable term {line.strip()!r}") from None
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{path}: term {line.strip()!r} is not a noise voltage")
        values[match.group("name")] = value
    if "" not in values:
        raise ValueError(f"{path}: no onoise_total")
    total = values.pop("")
    names = sorted(values)
    terms = {}
    for name in names:
        if any(name.startswith(other + ".") or name.startswith(other + "_")
               for other in names if other != name):
            continue
        terms[source_name(name)] = values[name]
    if not terms:
        raise ValueError(f"{path}: no device terms")
    power = sum(value ** 2 for value in terms.values())
    if abs(power - total ** 2) > TERM_AGREEMENT * total ** 2:
        raise ValueError(f"{path}: terms add to {np.sqrt(power) * 1e6:.1f} uV, the total is {total * 1e6:.1f} uV")
    return total, terms


def source_name(name):
    """`.m.xdut.xota.xm6.msky130_...` or `_r.xdut.xbias.xrf.rbody` or `_rvcm` to an instance path."""
    name = name.lstrip("._")
    parts = name.split(".")
    if len(parts) > 1 and parts[0] in ("m", "r", "c"):
        parts = parts[1:]
    if parts and parts[-1].startswith("msky130_fd_pr__"):
        parts = parts[:-1]
    if not parts or not all(parts):
        raise ValueError(f"garbled noise source name {name!r}")
    return ".".join(parts)


def stage_of(source):
    parts = source.split(".")
    if parts[0] != "xdut":
        return "switches" if parts[0].startswith("xadc") else "sources"
    if len(parts) < 3:
        raise ValueError(f"noise source {source} sits at the top of the macro")
    cell, device = parts[1], parts[2]
    if cell == "xota":
        second = device.startswith(SECOND_STAGE) or bool(SECOND_STAGE_NETS & set(device[1:].split("_")[:-1]))
        return "second_stage" if second else "first_stage"
    if cell in CELL_STAGES:
        return CELL_STAGES[cell]
    raise ValueError(f"noise source {source} is in no known cell")


def by_stage(terms):
    power = dict.fromkeys(STAGES, 0.0)
    for source, value in terms.items():
        power[stage_of(source)] += value ** 2
    return {stage: float(np.sqrt(value)) for stage, value in power.items()}


# X'S CHARGE WEIGHT


def weight_record(table, vdd, schedule=WEIGHT_SCHEDULE, indices=WEIGHT_SAMPLES):
    """Read times, held values and X's moves (read minus sampling instant) of the samples."""
    time = column(table, "time")
    vout = column(table, "v(vout)")
    x = column(table, "v(xdut.x)")
    sampling = measure.falling_edges(time, column(table, "v(xdut.phi1e)"), vdd / 2)
    reads = measure.falling_edges(time, column(table, "v(phi2e)"), vdd / 2)
    read_times, held, moves = [], [], []
    for index in indices:
        sample = schedule[index]
        instant = edge_near(sampling, sample.hold_start, "phi1e falling")
        read = edge_near(reads, sample.hold_end, "phi2e falling") - READ_LEAD
        read_times.append(read)
        held.append(measure.sample_at(time, vout, read))
        moves.append(measure.sample_at(time, x, read) - measure.sample_at(time, x, instant - SAMPLE_LEAD))
    return np.array(read_times), np.array(held), np.array(moves)


def x_weight(times, held, moves):
    """k in held = a + b t + k move, by least squares over the reads.

    The drift term takes up what is left of the start-up. k is the held output's
    move per volt of X's move, so a vcm raised across the sampling instant (X moves
    down by the read) lowers the held output and still gives a positive k.
    """
    times = np.asarray(times, dtype=float)
    held = np.asarray(held, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if not times.size == held.size == moves.size or times.size < 4:
        raise ValueError("the weight needs at least four reads, each with a held value and a move")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(held)) and np.all(np.isfinite(moves))):
        raise ValueError("a read of the weight record is not finite")
    if np.ptp(moves) < MIN_MOVE:
        raise ValueError(f"X moved by {np.ptp(moves) * 1e3:.3f} mV only across the record")
    span = np.ptp(times)
    if span <= 0:
        raise ValueError("the reads of the weight record share one time")
    design = np.column_stack([np.ones_like(times), (times - times.mean()) / span, moves])
    solution, _, rank, _ = np.linalg.lstsq(design, held, rcond=None)
    if rank < 3:
        raise ValueError("the moves of X follow the drift, so the weight is not separable")
    weight = float(solution[2])
    if not np.isfinite(weight) or not WEIGHT_RANGE[0] <= weight <= WEIGHT_RANGE[1]:
        raise ValueError(f"X's weight {weight:g} is outside {WEIGHT_RANGE[0]:g} to {WEIGHT_RANGE[1]:g}")
    residual = np.max(np.abs(held - design @ solution))
    if residual > FIT_RESIDUAL * weight * np.max(np.abs(moves)):
        raise ValueError(f"the held values stray {residual * 1e3:.3f} mV from a linear weight")
    return weight


def at_weight(weights, powers, weight):
    """Power at `weight` from its values at three weights, exact for a power quadratic in the weight."""
    weights = np.asarray(weights, dtype=float)
    powers = np.asarray(powers, dtype=float)
    if weights.shape != (3,) or np.unique(weights).size != 3:
        raise ValueError("three distinct weights are needed")
    if powers.shape[0] != 3 or not np.all(np.isfinite(powers)):
        raise ValueError("three finite powers are needed, one at each weight")
    if not np.isfinite(weight):
        raise ValueError("the weight is not finite")
    scale = np.max(np.abs(powers))
    curvature = sum(powers[i] / np.prod([weights[i] - weights[j] for j in range(3) if j != i])
                    for i in range(3))
    if np.any(curvature < -1e-6 * scale / np.ptp(weights) ** 2):
        raise ValueError("a power curves down against the weight, so the runs are not |plate - k x|^2")
    result = np.zeros(powers.shape[1:])
    for i in range(3):
        others = [j for j in range(3) if j != i]
        basis = np.prod([(weight - weights[j]) / (weights[i] - weights[j]) for j in others])
        result = result + basis * powers[i]
    # rounding of the printed terms can leave a vanishing power a hair below zero
    floor = -1e-6 * scale
    if np.any(result < floor):
        raise ValueError("a power at the weight is negative, so the runs are not one quadratic")
    return np.maximum(result, 0.0)


def weighted_track(folder, weight):
    """Track spectrum, total and device terms of v(b) - weight v(x) from the three track runs."""
    frequency, densities, totals, terms = None, [], [], []
    for value in TRACK_WEIGHTS:
        f, density = spectrum(folder / f"noise_track_{value:g}.txt")
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency, rtol=1e-9):
            raise ValueError("the track runs have different frequency grids")
        densities.append(density ** 2)
        total, run_terms = read_terms(folder / f"terms_track_{value:g}.txt")
        totals.append(total ** 2)
        terms.append(run_terms)
    sources = sorted(terms[0])
    if any(sorted(run_terms) != sources for run_terms in terms[1:]):
        raise ValueError("the track runs list different noise sources")
    density = np.sqrt(at_weight(TRACK_WEIGHTS, densities, weight))
    total = float(np.sqrt(at_weight(TRACK_WEIGHTS, totals, weight)))
    powers = at_weight(TRACK_WEIGHTS, [[run_terms[name] ** 2 for name in sources] for run_terms in terms], weight)
    weighted = {name: float(np.sqrt(power)) for name, power in zip(sources, powers)}
    if abs(sum(powers) - total ** 2) > TERM_AGREEMENT * total ** 2:
        raise ValueError(f"weighted terms add to {np.sqrt(sum(powers)) * 1e6:.1f} uV, "
                         f"the total is {total * 1e6:.1f} uV")
    return frequency, density, weighted


def main():
    folder = run_folder()
    check_linear(folder / "op_track.txt")
    check_linear(folder / "op_hold.txt")
    weight = x_weight(*weight_record(read_table(folder / "weight.txt"), supply()))
    frequency, density, track_terms = weighted_track(folder, weight)
    track = measure.integrate_density(frequency, density, F_LOW, F_HIGH)
    plates = measure.integrate_density(*spectrum(folder / "noise_track_1.txt"), F_LOW, F_HIGH)
    hold = measure.integrate_density(*spectrum(folder / "noise_hold.txt"), F_LOW, F_HIGH)
    _, hold_terms = read_terms(folder / "terms_hold.txt")

    # DEVICE TERMS, LARGEST FIRST
    sources = sorted(set(track_terms) | set(hold_terms),
                     key=lambda name: -(track_terms.get(name, 0) ** 2 + hold_terms.get(name, 0) ** 2))
    rows = ["source,stage,track_uv,hold_uv"]
    print(f"{'source':44s} {'stage':13s} {'track uV':>9s} {'hold uV':>9s}")
    for source in sources:
        track_uv, hold_uv = track_terms.get(source, 0) * 1e6, hold_terms.get(source, 0) * 1e6
        rows.append(f"{source},{stage_of(source)},{track_uv:.3f},{hold_uv:.3f}")
        if max(track_uv, hold_uv) >= 1:
            print(f"{source:44s} {stage_of(source):13s} {track_uv:9.2f} {hold_uv:9.2f}")
    (folder / "terms.csv").write_text("\n".join(rows) + "\n")

    # STAGES
    track_stages, hold_stages = by_stage(track_terms), by_stage(hold_terms)
    for stage in STAGES:
        report(f"{stage}_track_uv", track_stages[stage] * 1e6)
        report(f"{stage}_hold_uv", hold_stages[stage] * 1e6)
        report(f"{stage}_uv", measure.rss(track_stages[stage], hold_stages[stage]) * 1e6)

    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    report("x_weight", weight)
    report("noise_track_plates_uv", plates * 1e6)
    report("noise_track_uv", track * 1e6)
    report("noise_hold_uv", hold * 1e6)
    report("ktc_cs_uv", measure.ktc_noise(kelvin, CS) * 1e6)
    report("noise_uv", measure.rss(track, hold) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
