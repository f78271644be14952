"""Two-pole testbench: the same amplifier with its zero on the output pole.

The doublet-cancelled two-pole sizing puts the nulling zero on the output pole
and damps the remaining pair (the loop's unity-gain frequency and the pole of Rz
with the n1 capacitance) for a single overshoot equal to the band. This is the
starting point of the practical procedure in the thesis's "Discussion" section.
The sizing is computed from the transistors' small-signal values at the corner,
drawn with a fixed res_high_po and MIM plates in place of rtrim and ccomp, and
stepped with the same stimulus as the product at code 8.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from censettle import deck, measure
from censettle.benches.step import BAND
from censettle.benches.trim import MID_CODE, Bench
from censettle.waves import report

FULL_SCALE = 0.8
CS = 2 * 2e-15 * (22.2 + 0.3) ** 2      # two 22.2 um MIM plates
CONVERTER = 2e-15 * (22.36 + 0.3) ** 2  # the fixture's 1 pF
WIRE_N1, WIRE_X, WIRE_OUT = 6e-15, 10e-15, 29.5e-15
MIM_DENSITY, MIM_GROWTH = 2e-15, 0.3    # F/um2, um added to each side by the kit
PLATES = 4
UNIT_WIDTH = 1.41
CALIBRATION_LENGTHS = (9.72, 29.16)
DEVICES = {"m1": "pfet_01v8_lvt", "m2": "pfet_01v8_lvt", "m4": "nfet_01v8_lvt",
           "m6": "nfet_01v8_lvt", "m7": "pfet_01v8"}


@dataclass
class SmallSignal:
    gm1: float      # input device on X
    gm6: float
    c1: float       # n1
    cx: float       # X, the amplifier's input
    cl: float       # output, converter and flipped Cs included


def damping(band):
    """Damping of a two-pole step whose single overshoot equals the band."""
    if not 0 < band < 1:
        raise ValueError(f"band {band} outside (0, 1)")
    return -math.log(band) / math.hypot(math.pi, math.log(band))


def output_pole(values, cc):
    c1, cl = values.c1, values.cl
    return values.gm6 * cc / (c1 * cl + cc * (c1 + cl))


def two_pole_sizing(values, band, beta):
    """Rz and Cc that put the zero on the output pole and damp the rest for the band.

    With the zero 1/(Cc (Rz - 1/gm6)) on the output pole, the loop keeps its
    unity-gain frequency beta gm1/Cc and the pole 1/(Rz C1). A two-pole loop
    overshoots by the band when that pole is 4 zeta^2 times the unity-gain frequency.
    """
    for name in ("gm1", "gm6", "c1", "cl"):
        if not getattr(values, name) > 0:
            raise ValueError(f"{name} must be positive")
    if not 0 < beta <= 1:
        raise ValueError(f"feedback factor {beta} outside (0, 1]")
    zeta = damping(band)

    def nulling(cc):
        return 1 / values.gm6 + 1 / (cc * output_pole(values, cc))

    def mismatch(cc):
        return 1 / (nulling(cc) * values.c1) - 4 * zeta ** 2 * beta * values.gm1 / cc

    cc = brentq(mismatch, 1e-14, 1e-10, xtol=1e-18)
    return nulling(cc), cc


def resistor_length(target, short, long):
    """Length of a unit-width res_high_po for the target, from two calibration resistors."""
    (l1, r1), (l2, r2) = short, long
    per_um = (r2 - r1) / (l2 - l1)
    heads = r1 - per_um * l1
    if per_um <= 0 or target <= heads:
        raise ValueError(f"{target:.0f} ohm cannot be drawn from R = {heads:.0f} + {per_um:.1f} l")
    return (target - heads) / per_um


def plate_side(capacitance, plates=PLATES):
    side = math.sqrt(capacitance / plates / MIM_DENSITY) - MIM_GROWTH
    if not 2 < side < 30:
        raise ValueError(f"{capacitance * 1e12:.2f} pF needs {side:.1f} um plates")
    return side


def device_value(name, item):
    return f"@m.xdut.xota.x{name}.msky130_fd_pr__{DEVICES[name]}[{item}]"


def op_deck(header, netlist):
    prints = [device_value(name, item) for name in DEVICES for item in ("gm", "cgg", "cdd", "capbd")]
    lines = ["censettle two-pole: small-signal values in hold",
             f".include {header}", f".include {netlist}",
             f".include {deck.WIRES}", f".include {deck.TOP}",
             f".param code={MID_CODE}", ".param track=0",
             f".include {deck.FIXTURE}",
             "vclk clk_source 0 dc 0", "vinput vin_source 0 dc 0.9",
             "rhold_level xdut.x vout 1e9",
             "vcal cal 0 dc 0.1"]
    for index, length in enumerate(CALIBRATION_LENGTHS):
        lines.append(f"vcal{index} cal cal{index} dc 0")
        lines.append(f"xcal{index} cal{index} 0 0 sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length}")
    lines += [".control", "op", "print " + " ".join(prints),
              "print i(vcal0) i(vcal1) v(xdut.x) v(vcm)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_op(log):
    values = {name.lower(): float(value) for name, value in
              re.findall(r"(?m)^(\S+) = ([-+0-9.eE]+)$", log)}

    def get(name, item):
        key = device_value(name, item)
        if key not in values:
            raise ValueError(f"operating point lacks {key}")
        return values[key]

    def drain(name):
        return get(name, "cdd") + get(name, "capbd")

    for key in ("i(vcal0)", "i(vcal1)", "v(xdut.x)", "v(vcm)"):
        if key not in values:
            raise ValueError(f"operating point lacks {key}")
    if abs(values["v(xdut.x)"] - values["v(vcm)"]) > 0.05:
        raise ValueError("the amplifier is not linear in the hold operating point")
    cx = get("m2", "cgg") + WIRE_X
    flipped = CS * cx / (CS + cx)
    small = SmallSignal(gm1=get("m2", "gm"), gm6=get("m6", "gm"),
                        c1=get("m6", "cgg") + drain("m4") + drain("m1") + WIRE_N1,
                        cx=cx,
                        cl=drain("m6") + drain("m7") + WIRE_OUT + CONVERTER + flipped)
    calibration = [(length, 0.1 / values[f"i(vcal{index})"])
                   for index, length in enumerate(CALIBRATION_LENGTHS)]
    return small, calibration


def variant_top(length, side):
    text = deck.TOP.read_text()
    plates = "\n".join(f"xcc{index} nz vout sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"
                       for index in range(PLATES))
    for pattern, replacement in (
            (r"(?m)^xrtrim n1 nz .* rtrim$",
             f"xrz n1 nz vss sky130_fd_pr__res_high_po w={UNIT_WIDTH} l={length:.3f}"),
            (r"(?m)^xccomp nz vout ccomp$", plates)):
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise ValueError(f"top level does not match {pattern!r}")
    return text


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header = Path(env["SIGNOFF_HEADER"])

    op_folder = folder / "op"
    op_folder.mkdir(exist_ok=True)
    deck.run(op_deck(header, env["SIGNOFF_NETLIST"]), op_folder, "op")
    small, calibration = read_op((op_folder / "op.log").read_text())
    beta = CS / (CS + small.cx)
    rz, cc = two_pole_sizing(small, BAND / FULL_SCALE, beta)
    length, side = resistor_length(rz, *calibration), plate_side(cc)

    top = folder / "censettle_twopole.sp"
    top.write_text(variant_top(length, side))
    twopole = Bench(folder, None, env["SIGNOFF_NETLIST"], top=top)
    product = Bench(folder, None, env["SIGNOFF_NETLIST"])
    runs = {"twopole": twopole.step(header, "twopole", MID_CODE, vdd, stimulus="trim"),
            "code8": product.step(header, "product", MID_CODE, vdd, stimulus="trim")}

    report("gm1_ms", small.gm1 * 1e3)
    report("gm6_ms", small.gm6 * 1e3)
    report("c1_pf", small.c1 * 1e12)
    report("cl_pf", small.cl * 1e12)
    report("beta", beta)
    report("rz_twopole_ohm", rz)
    report("cc_twopole_pf", cc * 1e12)
    for name, run in runs.items():
        response = run.responses["up"]
        report(f"settle_{name}_ns", run.settling["up"] * 1e9)
        peaks = measure.extrema(response.time, response.voltage, response.final, response.t_start,
                                response.t_end, count=2, prominence=1e-4, band=BAND)
        for number, (_, excursion) in enumerate(peaks, start=1):
            report(f"peak{number}_{name}_mv", excursion * 1e3)
    report("speedup", runs["twopole"].settling["up"] / runs["code8"].settling["up"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
