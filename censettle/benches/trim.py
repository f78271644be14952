"""Trim testbench: the production trim, then the corner at the trimmed code.

The code is searched once per process and passive set at 27 C and 1.8 V, as a
production test would, and that frozen code is then simulated at the corner's own
supply and temperature.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from censettle import deck, measure, trim
from censettle.benches.step import analyse, report_reads
from censettle.stimulus import TRIM_PAIRS
from censettle.waves import read_table, report

TRIM_TEMP = 27
TRIM_VDD = 1.8
MID_CODE = 8
STEP_DECK = deck.ROOT / "benches/step.sp"


class Bench:
    def __init__(self, folder, header_text, netlist, top=None):
        self.folder = Path(folder)
        self.netlist = netlist
        self.top = top
        self.headers = {}
        self.header_text = header_text

    def header(self, name, text):
        path = self.folder / f"header_{name}.spice"
        path.write_text(text)
        return path

    def step_deck(self, header, code, stimulus):
        return deck.step_deck(header, self.netlist, code, f"{deck.ROOT}/benches/stimulus/{stimulus}.sp", self.top)

    def step(self, header, tag, code, vdd, stimulus="step"):
        folder = self.folder / f"{tag}_code{code}"
        folder.mkdir(exist_ok=True)
        deck.run(self.step_deck(header, code, stimulus), folder, "step")
        table = read_table(folder / "step.txt")
        if stimulus == "trim":
            return analyse(table, vdd, deck.ROOT, "benches/stimulus/trim.csv", TRIM_PAIRS)
        return analyse(table, vdd, deck.ROOT)

    def loop_deck(self, header, code):
        top = self.folder / "censettle_loop.sp"
        top.write_text(deck.top_level(loop_break=True))
        lines = ["censettle trim: hold and track loop gain by Tian's method",
                 f".include {header}", f".include {self.netlist}",
                 f".include {deck.WIRES}", f".include {top}",
                 f".param code={code}", ".param track=0 tian_v=1 tian_i=0",
                 f".include {deck.FIXTURE}",
                 "vclk clk_source 0 dc {vdd * track}",
                 "vinput vin_source 0 dc 0.9",
                 ".control"]
        for phase, track in (("hold", 0), ("track", 1)):
            for run, (tian_v, tian_i) in (("v", (1, 0)), ("i", (0, 1))):
                lines += [f"alterparam track={track}", f"alterparam tian_v={tian_v}",
                          f"alterparam tian_i={tian_i}", "reset",
                          "ac dec 40 10k 10g",
                          f"wrdata loop_{phase}_{run}.txt v(xdut.amp) i(v.xdut.vbreak)"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def loops(self, header, code):
        folder = self.folder / "loop"
        folder.mkdir(exist_ok=True)
        deck.run(self.loop_deck(header, code), folder, "loop")
        margins = {}
        for phase in ("hold", "track"):
            runs = [self.ac_pair(folder / f"loop_{phase}_{run}.txt") for run in ("v", "i")]
            frequency = runs[0][0]
            gain = measure.tian_loop_gain(runs[0][1:], runs[1][1:])
            margins[phase] = measure.phase_margin(frequency, gain)
        return margins

    @staticmethod
    def ac_pair(path):
        # wrdata of complex vectors: frequency, real, imaginary for each vector
        rows = np.loadtxt(path, ndmin=2)
        if rows.shape[1] != 6:
            raise ValueError(f"{path}: expected two complex vectors")
        return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 4] + 1j * rows[:, 5]


def production_setup(folder=None, header_text=None):
    """The run's environment, a Bench in its folder, and the production and corner headers.

    folder and header_text default to the run's own; a mismatch run passes one die's."""
    env = deck.environment()
    if header_text is None:
        header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    bench = Bench(Path(folder if folder is not None else env["SIGNOFF_DIR"]), header_text, env["SIGNOFF_NETLIST"])
    production = bench.header("trim", deck.retarget_header(header_text, temp=TRIM_TEMP, vdd=TRIM_VDD))
    corner = bench.header("corner", header_text)
    return env, bench, production, corner


def production_trim(bench, production):
    """The code that the production trim freezes: the search at 27 C and 1.8 V."""
    def simulate(code):
        return bench.step(production, "trim", code, TRIM_VDD, stimulus="trim").responses["up"]
    return trim.search(simulate, start=MID_CODE)


def main():
    env, bench, production, corner = production_setup()
    vdd = float(env["SIGNOFF_VDD"])

    # The mid code at the corner does not depend on the search, so it runs beside
    # it; the trimmed code and the loop run side by side once the search ends.
    # Each transient has its own folder and one ngspice thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        mid_run = pool.submit(bench.step, corner, "corner", MID_CODE, vdd)
        result = production_trim(bench, production)
        for trial in result.tried:
            print(f"trim code {trial.code}: settling {trial.settling * 1e9:.2f} ns, "
                  f"extrema {[round(value * 1e3, 3) for _, value in trial.extrema]} mV")
        loop_run = pool.submit(bench.loops, corner, result.code)
        trimmed = mid_run.result() if result.code == MID_CODE else bench.step(corner, "corner", result.code, vdd)
        mid = mid_run.result()
        margins = loop_run.result()
    worst = max(trimmed.settling.values())
    worst_mid = max(mid.settling.values())

    report("code", result.code)
    report("settle_ns", worst * 1e9)
    report("settle_margin_ns", min(trimmed.margin.values()) * 1e9)
    report("settle_mid_ns", worst_mid * 1e9)
    # neither settling is no gain: an undecided figure must not pass
    gain = -np.inf if np.isinf(worst) else worst_mid - worst
    report("gain_over_mid_ns", gain * 1e9)
    report("read_error_abs_mv", abs(report_reads(trimmed)) * 1e3)
    report("ugf_hold_mhz", margins["hold"][0] / 1e6)
    report("pm_hold_deg", margins["hold"][1])
    report("ugf_track_mhz", margins["track"][0] / 1e6)
    report("pm_track_deg", margins["track"][1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
