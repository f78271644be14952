"""Two-pole testbench: the same amplifier with its zero on the output pole, stepped on transistors.

The amplifier is the model bench's loop fitted at the corner's middle level, the kick
on vcm left out as the solver leaves it out. For each Cc of a sweep the nulling
resistor puts the zero on the output pole, the practical procedure's starting point
in the thesis's "Discussion" section. Each sizing, and
the solver's decompressed sizing of the same amplifier, is drawn with res_high_po
units and MIM plates in place of rtrim and ccomp and stepped with the stimulus that
the product gets at code 8.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from censettle import deck, measure, solver
from censettle.benches import model
from censettle.benches.op import read_values
from censettle.benches.step import BAND
from censettle.benches.trim import MID_CODE, Bench
from censettle.trim import PROMINENCE_PER_BAND
from censettle.waves import report

FULL_SCALE = 0.8
# Extrema are read once the output has slewed to within 5% of the step, because the
# band can fall between two samples of a fast slew and the hold opens with charge-sharing kicks.
ARRIVAL = 0.05 * FULL_SCALE
SWEEP_PF = (4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)

# DRAWN PASSIVES
UNIT_WIDTH = 1.41               # as the rtrim units
RZ_UNITS = 4                    # in parallel, so every unit stays near the rtrim unit's length
RESISTOR_LENGTHS = (4.0, 12.0)
PLATE_MAX = 1.6e-12             # ccomp's own plate
PLATE_SIDES = (12.0, 20.0, 28.0)
SIDE_RANGE = (5.0, 30.0)
CALIBRATION_HZ = 100e3
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass
class Passives:
    resistor: tuple     # (length, ohm) of two unit-width resistors
    plate: np.ndarray   # C(side) of one plate, quadratic coefficients, highest power first


@dataclass
class Drawn:
    tag: str
    rz: float
    cc: float
    length: float       # of each of RZ_UNITS resistors
    plates: int
    side: float


# CALIBRATION


def calibration_names():
    return ([f"r{index}_ohm" for index in range(len(RESISTOR_LENGTHS))]
            + [f"c{index}_f" for index in range(len(PLATE_SIDES))])


def calibration_deck(header):
    lines = ["censettle two-pole: res_high_po and MIM plates at the corner",
             f".include {header}",
             "vcal cal 0 dc 0 ac 1"]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"vr{index} cal r{index} dc 0")
        lines.append(f"xr{index} r{index} 0 0 {RESISTOR} w={UNIT_WIDTH} l={length}")
    for index, side in enumerate(PLATE_SIDES):
        lines.append(f"vc{index} cal c{index} dc 0")
        lines.append(f"xc{index} c{index} 0 {MIM} w={side} l={side}")
    lines += [".control", f"ac lin 1 {CALIBRATION_HZ:g} {CALIBRATION_HZ:g}"]
    for index in range(len(RESISTOR_LENGTHS)):
        lines.append(f"let r{index}_ohm = 1 / real(i(vr{index}))")
    for index in range(len(PLATE_SIDES)):
        lines.append(f"let c{index}_f = imag(i(vc{index})) / (2 * pi * {CALIBRATION_HZ:g})")
    lines += [f"print {' '.join(calibration_names())} > calibration.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_calibration(path):
    values = read_values(Path(path), calibration_names())
    resistors = [(length, values[f"r{index}_ohm"]) for index, length in enumerate(RESISTOR_LENGTHS)]
    plates = [values[f"c{index}_f"] for index in range(len(PLATE_SIDES))]
    for name, value in values.items():
        if value <= 0:
            raise ValueError(f"calibration {name} reads {value}")
    if not np.all(np.diff(plates) > 0):
        raise ValueError("MIM calibration does not grow with the plate")
    return Passives(tuple(resistors), np.polyfit(PLATE_SIDES, plates, 2))


def resistor_length(target, short, long):
    """Length of a unit-width res_high_po for the target, from two calibration resistors."""
    (l1, r1), (l2, r2) = short, long
    if l1 == l2:
        raise ValueError("calibration resistors of one length")
    per_um = (r2 - r1) / (l2 - l1)
    heads = r1 - per_um * l1
    if per_um <= 0 or target <= heads:
        raise ValueError(f"{target:.0f} ohm cannot be drawn from R = {heads:.0f} + {per_um:.1f} l")
    return (target - heads) / per_um


def plate_side(capacitance, fit):
    """Side of one square plate of the given capacitance, from the fitted C(side)."""
    roots = np.roots(np.asarray(fit, dtype=float) - np.array([0.0, 0.0, capacitance]))
    low, high = SIDE_RANGE
    sides = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(sides) != 1:
        raise ValueError(f"{capacitance * 1e12:.3f} pF has no single plate side in {SIDE_RANGE} um")
    return sides[0]


def draw(tag, rz, cc, passives):
    plates = math.ceil(cc / PLATE_MAX)
    length = resistor_length(RZ_UNITS * rz, *passives.resistor)
    return Drawn(tag, rz, cc, length, plates, plate_side(cc / plates, passives.plate))


# VARIANT TOP LEVEL


def variant_top(drawn, text=None):
    """The top level with rtrim and ccomp replaced by the drawn Rz and Cc."""
    text = deck.TOP.read_text() if text is None else text
    units = "\n".join(f"xrz{index} n1 nz vss {RESISTOR} w={UNIT_WIDTH} l={drawn.length:.3f}"
                      for index in range(RZ_UNITS))
    plates = "\n".join(f"xcc{index} nz vout {MIM} w={drawn.side:.3f} l={drawn.side:.3f}"
                       for index in range(drawn.plates))
    for pattern, replacement in ((r"(?m)^xrtrim n1 nz .* rtrim$", units),
                                 (r"(?m)^xccomp nz vout ccomp$", plates)):
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise ValueError(f"top level does not match {pattern!r}")
    return text


# AMPLIFIER


def sizings(loop, passives, band):
    drawn = [draw(f"cc{value:g}p", solver.cancelling_rz(loop, value * 1e-12), value * 1e-12, passives)
             for value in SWEEP_PF]
    decompressed = solver.decompressed_sizing(loop, band)
    return drawn, draw("solver", decompressed.rz, decompressed.cc, passives)


# READING


def figures(run):
    """Settling into the band and the first two extrema after the slew (V from the final value)."""
    response = run.responses["up"]
    turning = measure.extrema(response.time, response.voltage, response.final, response.t_start,
                              response.t_end, count=2, prominence=PROMINENCE_PER_BAND * BAND, band=ARRIVAL)
    return run.settling["up"], [excursion for _, excursion in turning]


def best(settling):
    """Tag of the fastest settling; a sweep in which nothing settles has no best."""
    if not settling:
        raise ValueError("no two-pole settling to choose from")
    tag = min(settling, key=settling.get)
    if not math.isfinite(settling[tag]):
        raise ValueError("no two-pole sizing settles in the hold")
    return tag


def report_run(name, settling, extrema):
    report(f"settle_{name}_ns", settling * 1e9)
    report(f"extrema_{name}", len(extrema))
    for number, excursion in enumerate(extrema, start=1):
        report(f"peak{number}_{name}_mv", excursion * 1e3)


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    band = BAND / FULL_SCALE

    # Two ngspice runs at once, one thread each and a folder each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        hold_run = pool.submit(model.run_hold, folder / "hold", header, netlist)
        calibration_run = pool.submit(model.run_deck, calibration_deck(header), folder / "calibration",
                                      "calibration")
        product = pool.submit(Bench(folder, None, netlist).step, header, "product", MID_CODE, vdd,
                              stimulus="trim")

        points, _ = model.read_hold(hold_run.result(), netlist)
        amplifier = min(points, key=lambda item: abs(item.level - model.MIDDLE)).amplifier
        loop = model.solver_loop(amplifier)
        passives = read_calibration(calibration_run.result() / "calibration.txt")
        sweep, decompressed = sizings(loop, passives, band)

        steps = {}
        for drawn in sweep + [decompressed]:
            top = folder / f"censettle_{drawn.tag}.sp"
            top.write_text(variant_top(drawn))
            variant = Bench(folder, None, netlist, top=top)
            steps[drawn.tag] = pool.submit(variant.step, header, drawn.tag, MID_CODE, vdd, stimulus="trim")
        results = {tag: figures(future.result()) for tag, future in steps.items()}
        product_settling, product_extrema = figures(product.result())

    report("gm1_ms", amplifier.gm1 * 1e3)
    report("gm2_ms", amplifier.gm2 * 1e3)
    report("c1_pf", amplifier.c1 * 1e12)
    report("c2_load_pf", (amplifier.c2 + amplifier.load) * 1e12)
    report("beta", amplifier.beta)
    for drawn in sweep:
        settling, extrema = results[drawn.tag]
        report(f"rz_{drawn.tag}_ohm", drawn.rz)
        report(f"settle_{drawn.tag}_small_ns", solver.settle(loop.sized(drawn.rz, drawn.cc), band) * 1e9)
        report_run(drawn.tag, settling, extrema)

    tag = best({drawn.tag: results[drawn.tag][0] for drawn in sweep})
    chosen = next(drawn for drawn in sweep if drawn.tag == tag)
    report("cc_twopole_pf", chosen.cc * 1e12)
    report("rz_twopole_ohm", chosen.rz)
    report_run("twopole", *results[tag])
    report_run("code8", product_settling, product_extrema)
    report("speedup_vs_twopole", results[tag][0] / product_settling)

    report("rz_solver_ohm", decompressed.rz)
    report("cc_solver_pf", decompressed.cc * 1e12)
    report_run("solver", *results["solver"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
