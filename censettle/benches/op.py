"""Hold operating point and open-loop DC gain of the amplifier inside the macro."""

import math
import re
import sys

from censettle.waves import report, run_folder

LEVELS = (0.9, 1.3)
NAMES = ("out_v", "x_v", "vcm_v", "n1_v", "d2_v", "tail_v", "vbp5_v", "vbp7_v", "m1_vsd", "m1_vdsat", "m2_vsd",
         "m2_vdsat", "m5_vsd", "m5_vdsat", "m7_vsd", "m7_vdsat", "supply_a", "gain")
VALUE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)")


def read_values(path, names=NAMES):
    """`name = value` lines of ngspice's print, each name exactly once."""
    if not path.is_file():
        raise ValueError(f"no operating point {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if not match or match.group("name") not in names:
            continue
        name = match.group("name")
        if name in values:
            raise ValueError(f"{path}: {name} is printed twice")
        try:
            values[name] = float(match.group("value"))
        except ValueError:
            raise ValueError(f"{path}: unreadable {name}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no " + ", ".join(missing))
    return values


def offsets(values, level):
    """X from vcm and the output from the held level, in volts.

    A loop that holds neither has railed (an input swapped, a stage cut off). Its
    figures are still printed, because the gain probe then reads a gain near zero
    and the row fails on it, which a planted fault must be able to show.
    """
    return values["x_v"] - values["vcm_v"], values["out_v"] - level


def headroom(values, device):
    """VSD minus VDSsat of one device."""
    return values[f"{device}_vsd"] - values[f"{device}_vdsat"]


def figures(middle, high):
    """Figures at the mid level (0.9 V) and at the top of the swing (1.3 V)."""
    for values in (middle, high):
        if values["gain"] <= 0:
            raise ValueError("the gain probe read no gain")
    x_offset, out_offset = offsets(middle, LEVELS[0])
    return {
        "x_offset_mv": x_offset * 1e3,
        "out_offset_mv": out_offset * 1e3,
        "m1_headroom_v": min(headroom(middle, "m1"), headroom(middle, "m2")),
        "n1_v": middle["n1_v"],
        "tail_v": middle["tail_v"],
        "m5_headroom_v": headroom(middle, "m5"),
        "dc_gain": middle["gain"],
        "m1_headroom_high_v": min(headroom(high, "m1"), headroom(high, "m2")),
        "m7_vsd_high_v": high["m7_vsd"],
        "m7_headroom_high_v": headroom(high, "m7"),
        "dc_gain_high": high["gain"],
        "supply_ma": middle["supply_a"] * 1e3,
    }


def main():
    folder = run_folder()
    middle, high = (read_values(folder / f"op_{level}") for level in LEVELS)
    for name, value in figures(middle, high).items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
