"""Plots for the README from the runs that `make twopole` leaves in build/."""

import argparse
import sys
from pathlib import Path

import numpy as np

from censettle.benches.step import BAND, analyse
from censettle.stimulus import TRIM_PAIRS
from censettle.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
TWOPOLE_RUN = ROOT / "build/signoff/crossings.sim.twopole/spec/twopole/tt"
CURVES = (("product_code8", "code 8 (decompressed)"), ("twopole_code8", "two-pole sizing"))


def step_error(folder):
    table = read_table(folder / "step.txt")
    run = analyse(table, 1.8, ROOT, "benches/stimulus/trim.csv", TRIM_PAIRS)
    response = run.responses["up"]
    return (response.time - response.t_start) * 1e9, (response.voltage - response.final) * 1e3, \
        run.settling["up"] * 1e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/step_tt.png"))
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for name, label in CURVES:
        folder = TWOPOLE_RUN / name
        if not (folder / "step.txt").is_file():
            raise SystemExit(f"no run in {folder}; run make twopole first")
        time, error, settling = step_error(folder)
        axis.plot(time, error, label=f"{label}, settles in {settling:.1f} ns")
    for bound in (BAND, -BAND):
        axis.axhline(bound * 1e3, color="grey", linewidth=0.8, linestyle="--")
    axis.set_ylim(-10, 10)
    axis.set_xlim(0, 46)
    axis.set_xlabel("time from phi2 rising (ns)")
    axis.set_ylabel("vout - settled value (mV)")
    axis.set_title("Full-scale rising step at tt, schematic (make twopole)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
