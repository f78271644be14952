import re
import sys
from pathlib import Path

import numpy as np

from censettle import deck, measure
from censettle.solver import TOUCH, Amplifier, StepResponse, decompressed_sizing, settle, two_pole_sizing
from censettle.waves import column, read_table, report, run_folder

TEMPLATE = deck.ROOT / "benches/solver/macromodel.sp"
BAND = 0.01

# Published macromodel and sizings, thesis "Operational Amplifier Compensation using
# Doublet-Decompression for Switched-Capacitor Circuits", section "Compensation Considerations"
MACROMODEL = Amplifier(gm1=85e-6, r1=826.45e3, c1=1.07e-12, gm2=250e-6, r2=187.26e3, c2=10.3e-12,
                       rz=15.5e3, cc=3.54e-12)
PUBLISHED_TWO_POLE = (15.5e3, 3.54e-12)
PUBLISHED_DECOMPRESSED = (18.2e3, 3.27e-12)

# The solved peak and valley touch the bounds to within TOUCH of the band, so the
# transient must hold the peak to about 1e-6 of the step: 20 ps and reltol 1e-6 do,
# and the bench checks that 10 ps moves no settling time by more than STEP_SHIFT.
MAX_STEP = 20e-12
STEP_SHIFT = 1e-3       # of the settling time
STOP = 2e-6
TAIL = 0.2              # share of the record over which the final value is read
FLATNESS = 1e-7         # of the final value, across that tail


def macromodel_deck(rz, cc, max_step, template=TEMPLATE):
    text = Path(template).read_text()
    for pattern, line in ((r"(?m)^\.param rz=.*$", f".param rz={rz:.9g} cc={cc:.9g}"),
                          (r"(?m)^\.tran .*$", f".tran 1n {STOP:g} 0 {max_step:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise ValueError(f"macromodel deck does not match {pattern!r}")
    return text


def normalized_step(t, v, tail=TAIL, flatness=FLATNESS):
    """v over its final value, read as the mean of the last tail of the record, which must be flat."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10:
        raise ValueError("time and waveform must be equal 1-D arrays of ten points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if not 0 < tail < 1:
        raise ValueError(f"tail {tail} outside (0, 1)")
    late = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(np.mean(v[late]))
    if final <= 0:
        raise ValueError(f"final value {final:g} is not positive")
    spread = (v[late].max() - v[late].min()) / final
    if spread > flatness:
        raise ValueError(f"the record has not settled: its tail spans {spread:.3g} of the final value")
    return v / final


def settling_of(t, normalized, band=BAND):
    """Settling into the band from t = 0, a turning point within TOUCH of a bound counting as inside."""
    return measure.last_exit(t, normalized, 1.0, band * (1 + TOUCH), 0.0, t[-1])


def transient(folder, name, rz, cc, max_step):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    deck.run(macromodel_deck(rz, cc, max_step), run, "macromodel")
    table = read_table(run / "step.txt")
    time = column(table, "time")
    return time, normalized_step(time, column(table, "v(out)"))


def main():
    folder = run_folder()
    sizing = decompressed_sizing(MACROMODEL, BAND)
    two_pole = MACROMODEL.sized(*PUBLISHED_TWO_POLE)
    rule = two_pole_sizing(MACROMODEL, BAND)

    report("rz_twopole_rule_ohm", rule[0])
    report("cc_twopole_rule_pf", rule[1] * 1e12)
    report("rz_ohm", sizing.rz)
    report("cc_pf", sizing.cc * 1e12)
    report("rf_error_pct", abs(sizing.rz / PUBLISHED_DECOMPRESSED[0] - 1) * 100)
    report("cf_error_pct", abs(sizing.cc / PUBLISHED_DECOMPRESSED[1] - 1) * 100)
    report("evaluations", sizing.evaluations)
    report("peak_pct", (sizing.peak[1] - 1) * 100, digits=7)
    report("peak_ns", sizing.peak[0] * 1e9)
    report("valley_pct", (sizing.valley[1] - 1) * 100, digits=7)
    report("valley_ns", sizing.valley[0] * 1e9)

    # SOLVER RESPONSE
    settle_two_pole = settle(two_pole, BAND)
    report("settle_twopole_solver_ns", settle_two_pole * 1e9)
    report("settle_solver_ns", sizing.settling * 1e9)
    report("speedup_solver", settle_two_pole / sizing.settling)

    # NGSPICE TRANSIENT
    sizings = {"twopole": PUBLISHED_TWO_POLE, "solver": (sizing.rz, sizing.cc)}
    settling, shift = {}, 0.0
    for name, (rz, cc) in sizings.items():
        time, normalized = transient(folder, name, rz, cc, MAX_STEP)
        settling[name] = settling_of(time, normalized)
        finer_time, finer = transient(folder, f"{name}_half_step", rz, cc, MAX_STEP / 2)
        shift = max(shift, abs(settling_of(finer_time, finer) - settling[name]) / settling[name])
        expected = StepResponse(MACROMODEL.sized(rz, cc)).value(time)
        report(f"deviation_{name}_ppm", np.max(np.abs(normalized - expected)) * 1e6)
        for number, (_, excursion) in enumerate(
                measure.extrema(time, normalized, 1.0, 0.0, time[-1], count=2, prominence=1e-4, band=BAND),
                start=1):
            report(f"peak{number}_{name}_ngspice_pct", excursion * 100, digits=7)
        report(f"settle_{name}_ngspice_ns", settling[name] * 1e9)
    report("step_shift_pct", shift * 100)
    if shift > STEP_SHIFT:
        raise RuntimeError(f"halving the maximum step moves a settling time by {shift:.2%}")
    report("speedup_ngspice", settling["twopole"] / settling["solver"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
