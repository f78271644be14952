import math
from dataclasses import dataclass

import numpy as np

from censettle.measure import extrema, last_exit

STEP_BANDS = 10  # a step must move the output by more than this many band widths
PROMINENCE_PER_BAND = 0.125  # extrema smaller than an eighth of the band are noise


@dataclass
class Response:
    time: np.ndarray
    voltage: np.ndarray
    final: float  # settled value of the same step
    t_start: float  # phi2 rising
    t_end: float  # phi2e falling


@dataclass
class Trial:
    code: int
    settling: float  # from t_start, math.inf when never settled
    extrema: list  # (time, value - final) of the first two turning points


@dataclass
class TrimResult:
    code: int
    settling: float
    start_settling: float
    tried: list  # Trial for every simulated code, in run order


def evaluate(code, response, band):
    """Settling and first two extrema of one code's hold response."""
    if response is None:
        raise ValueError(f"code {code} gave no waveform")
    if not isinstance(response, Response):
        raise ValueError(f"code {code} gave {type(response).__name__}, not a Response")
    settling = last_exit(response.time, response.voltage, response.final, band,
                         response.t_start, response.t_end)

    time = np.asarray(response.time, dtype=float)
    voltage = np.asarray(response.voltage, dtype=float)
    hold = (time > response.t_start) & (time < response.t_end)
    moves = np.interp(np.concatenate([[response.t_start], time[hold], [response.t_end]]), time, voltage)
    if np.max(np.abs(moves - moves[0])) <= STEP_BANDS * band:
        raise ValueError(f"code {code} shows no step in the hold window")

    turning = extrema(time, voltage, response.final, response.t_start, response.t_end,
                      count=2, prominence=PROMINENCE_PER_BAND * band, band=band)
    return Trial(code, settling, turning)


def direction(trial, band):
    """+1 to raise the code, -1 to lower it.

    An extremum past either bound means the non-dominant poles ring too much, so the
    code goes up (more Rz, the zero lower, more phase lead), while extrema inside the
    band or none at all mean the zero already sits below the crossover with a slow
    doublet tail, so the code goes down.
    """
    return 1 if any(abs(offset) > band for _, offset in trial.extrema) else -1


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer")
    return int(value)


def search(simulate, start=8, low=0, high=15, max_runs=6, band=0.8e-3):
    """Trim code with the smallest settling time, from at most max_runs transients.

    simulate(code) returns the Response of one hold at that code. The search gallops
    from start in the direction the extrema point to (steps of 1, 2, 4 and so on),
    bisects once both directions have been seen, and spends any runs left on the
    untried neighbours of the best code. It never repeats a code or leaves low..high.
    """
    start, low, high, max_runs = (_integer(name, value) for name, value in
                                  (("start", start), ("low", low), ("high", high), ("max_runs", max_runs)))
    if not low <= start <= high:
        raise ValueError(f"start code {start} is outside {low}..{high}")
    if max_runs < 1:
        raise ValueError("max_runs must be at least 1")
    if isinstance(band, bool) or not isinstance(band, (int, float, np.integer, np.floating)) \
            or not math.isfinite(band) or band <= 0:
        raise ValueError("band must be a positive number")

    tried = {}
    order = []

    def run(code):
        trial = evaluate(code, simulate(code), band)
        tried[code] = trial
        order.append(trial)
        return trial

    # The boundary code b (the lowest code that steps down) is known to lie in lower..upper.
    lower, upper = low, high + 1
    trial = run(start)
    step = 1
    while len(order) < max_runs:
        if direction(trial, band) > 0:
            lower = max(lower, trial.code + 1)
        else:
            upper = min(upper, trial.code)

        # GALLOP OR BISECT
        code = None
        if lower < upper:
            if upper == high + 1:
                code = min(trial.code + step, high)
            elif not any(direction(t, band) > 0 for t in order):
                code = max(trial.code - step, low)
            else:
                code = (lower + upper) // 2
            step *= 2
            if code in tried:
                code = None

        # NEIGHBOURS OF THE BEST
        if code is None:
            best = min(order, key=lambda t: t.settling).code
            candidates = [c for c in (best - 1, best + 1) if low <= c <= high and c not in tried]
            if not candidates:
                break
            code = candidates[0]
        trial = run(code)

    best = min(order, key=lambda t: t.settling)
    return TrimResult(best.code, best.settling, tried[start].settling, order)
