"""Held output noise from the track and hold .noise runs.

ngspice has no periodic noise analysis, so this is an estimate. The track run
integrates the noise across Cs (the plate difference b - x) that S4 freezes when
it opens, which holds the switch kT/C and the amplifier noise sampled in track.
The hold run integrates the output noise that the converter samples. The two are
uncorrelated and add in power.
"""

import os
import sys

import numpy as np

from censettle import measure
from censettle.waves import report, run_folder

F_LOW, F_HIGH = 1e3, 10e9
CS = 2e-12
LINEAR_WINDOW = 0.05     # V, X from vcm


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


def main():
    folder = run_folder()
    check_linear(folder / "op_track.txt")
    check_linear(folder / "op_hold.txt")
    track = measure.integrate_density(*spectrum(folder / "noise_track.txt"), F_LOW, F_HIGH)
    hold = measure.integrate_density(*spectrum(folder / "noise_hold.txt"), F_LOW, F_HIGH)
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    report("noise_track_uv", track * 1e6)
    report("noise_hold_uv", hold * 1e6)
    report("ktc_cs_uv", measure.ktc_noise(kelvin, CS) * 1e6)
    report("noise_uv", measure.rss(track, hold) * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
