"""Held output noise from the track and hold .noise runs.

ngspice has no periodic noise analysis, so this is an estimate. The track run
integrates the noise across Cs (the plate difference b - x) that S4 freezes when
it opens, which holds the switch kT/C and the amplifier noise sampled in track.
The hold run integrates the output noise that the converter samples. The two are
uncorrelated and add in power.

Each run also lists every noise source's integrated term (ngspice keeps them when
.noise is given its points-per-summary argument). The terms are grouped by stage
so that the budget can be read against the run.
"""

import os
import re
import sys

import numpy as np

from censettle import measure
from censettle.waves import report, run_folder

F_LOW, F_HIGH = 1e3, 10e9
CS = 4 * 2e-15 * (22.2 + 0.3) ** 2     # four 22.2 um MIM plates
LINEAR_WINDOW = 0.05     # V, X from vcm
TERM_AGREEMENT = 0.02    # the terms must add to the total within this, in power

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


def main():
    folder = run_folder()
    check_linear(folder / "op_track.txt")
    check_linear(folder / "op_hold.txt")
    track = measure.integrate_density(*spectrum(folder / "noise_track.txt"), F_LOW, F_HIGH)
    hold = measure.integrate_density(*spectrum(folder / "noise_hold.txt"), F_LOW, F_HIGH)
    _, track_terms = read_terms(folder / "terms_track.txt")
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
    report("noise_track_uv", track * 1e6)
    report("noise_hold_uv", hold * 1e6)
    report("ktc_cs_uv", measure.ktc_noise(kelvin, CS) * 1e6)
    report("noise_uv", measure.rss(track, hold) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
