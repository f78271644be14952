"""Plot for the README from the run that `make twopole` leaves in build/."""

import argparse
import sys
from pathlib import Path

from censettle.benches.step import BAND, analyse
from censettle.benches.twopole import best
from censettle.stimulus import TRIM_PAIRS
from censettle.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
TWOPOLE_RUN = ROOT / "build/signoff/crossings.sim.twopole/spec/twopole/tt"


def step_error(folder):
    """Time from phi2 rising (ns), vout less its settled value (mV), and the settling (ns)."""
    table = read_table(Path(folder) / "step.txt")
    run = analyse(table, 1.8, ROOT, "benches/stimulus/trim.csv", TRIM_PAIRS)
    response = run.responses["up"]
    return (response.time - response.t_start) * 1e9, (response.voltage - response.final) * 1e3, \
        run.settling["up"] * 1e9


def curves(run):
    """Label and folder of the product at code 8, the fastest two-pole Cc and the solver's sizing."""
    sweep = {folder.name.removesuffix("_code8"): folder for folder in sorted(run.glob("cc*p_code8"))}
    if not sweep:
        raise SystemExit(f"no two-pole sweep in {run}; run make twopole first")
    fastest = best({tag: step_error(folder)[2] for tag, folder in sweep.items()})
    found = [("product at code 8", run / "product_code8"),
             (f"two-pole, Cc {fastest[2:-1]} pF", sweep[fastest]),
             ("solver's decompressed sizing", run / "solver_code8")]
    for _, folder in found:
        if not (folder / "step.txt").is_file():
            raise SystemExit(f"no run in {folder}; run make twopole first")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(TWOPOLE_RUN), help="the twopole bench's folder at tt")
    parser.add_argument("--out", default=str(ROOT / "doc/step_tt.png"))
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.4), dpi=100)
    for label, folder in curves(Path(args.run)):
        time, error, settling = step_error(folder)
        axis.plot(time, error, label=f"{label}, settles in {settling:.1f} ns")
    for bound in (BAND, -BAND):
        axis.axhline(bound * 1e3, color="grey", linewidth=0.8, linestyle="--")
    axis.set_ylim(-10, 10)
    axis.set_xlim(0, 50)
    axis.set_xlabel("time from phi2 rising (ns)")
    axis.set_ylabel("vout - settled value (mV)")
    axis.set_title("Full-scale rising step at tt, schematic (make twopole)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
