import math

import numpy as np
import pytest
from scipy import signal

from censettle.measure import last_exit
from censettle.trim import Response, Trial, direction, evaluate, search

BAND = 0.8e-3
HOLD_START = 1e-9  # phi2 rising
HOLD_END = 47e-9  # phi2e falling


def hold_response(damping, tail=0.0, initial=0.5, step=0.8, natural=2 * np.pi * 60e6, end=50e-9):
    """Second-order hold step with an optional slow doublet tail, sampled every 10 ps."""
    t = np.linspace(0, end, int(round(end / 10e-12)) + 1)
    after = t >= HOLD_START
    tau = t[after] - HOLD_START
    _, unit = signal.step(signal.lti([natural**2], [1, 2 * damping * natural, natural**2]), T=tau)
    unit = unit - tail * np.exp(-tau / 8e-9) * (1 - np.exp(-tau / 1e-9))
    voltage = np.full(t.size, initial)
    voltage[after] = initial + step * unit
    return Response(t, voltage, initial + step, HOLD_START, HOLD_END)


def family(optimum=6, falling=False, end=50e-9):
    """simulate(code) of a trim law whose settling is shortest at the optimum code.

    Damping rises with the code, so low codes ring past the band, the optimum code's
    first peak stays just inside it, and high codes rise monotonically with a tail.
    """
    calls = []

    def simulate(code):
        calls.append(code)
        offset = code - optimum
        if falling:
            return hold_response(0.915 + 0.02 * offset, 1.5e-3 * max(offset, 0), initial=1.3, step=-0.8, end=end)
        return hold_response(0.915 + 0.02 * offset, 1.5e-3 * max(offset, 0), end=end)

    return simulate, calls


# ONE CODE


@pytest.mark.parametrize("falling", [False, True])
def test_ringing_response_has_two_extrema_in_either_order(falling):
    response = hold_response(0.5, initial=1.3 if falling else 0.5, step=-0.8 if falling else 0.8)
    trial = evaluate(3, response, BAND)
    assert len(trial.extrema) == 2
    sign = -1 if falling else 1
    overshoot = 0.8 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert sign * trial.extrema[0][1] == pytest.approx(overshoot, rel=1e-3)
    assert sign * trial.extrema[1][1] < 0
    assert trial.extrema[0][0] < trial.extrema[1][0]
    assert direction(trial, BAND) == 1
    assert trial.settling == pytest.approx(last_exit(response.time, response.voltage, response.final, BAND,
                                                     HOLD_START, HOLD_END))


def test_optimum_code_has_one_extremum_inside_the_band():
    simulate, _ = family()
    trial = evaluate(6, simulate(6), BAND)
    assert len(trial.extrema) == 1
    assert 0 < trial.extrema[0][1] <= BAND
    assert direction(trial, BAND) == -1


def test_monotonic_response_has_no_extrema_and_steps_down():
    simulate, _ = family()
    trial = evaluate(11, simulate(11), BAND)
    assert trial.extrema == []
    assert direction(trial, BAND) == -1
    assert math.isfinite(trial.settling)


@pytest.mark.parametrize("extrema, expected", [
    ([(20e-9, 1.5 * BAND)], 1),
    ([(20e-9, -1.5 * BAND)], 1),
    ([(20e-9, 0.9 * BAND), (30e-9, -0.5 * BAND)], -1),
    ([(20e-9, 0.5 * BAND), (30e-9, -1.2 * BAND)], 1),
    ([(20e-9, -0.5 * BAND), (30e-9, 1.2 * BAND)], 1),
    ([(20e-9, -0.9 * BAND), (30e-9, 0.5 * BAND)], -1),
    ([], -1),
])
def test_direction_rule(extrema, expected):
    assert direction(Trial(8, 20e-9, extrema), BAND) == expected


# FAILED WAVEFORMS


def test_missing_waveform_fails():
    with pytest.raises(ValueError):
        search(lambda code: None)
    with pytest.raises(ValueError):
        search(lambda code: (np.zeros(3), np.zeros(3)))


def test_truncated_waveform_fails():
    with pytest.raises(ValueError):
        search(lambda code: hold_response(0.9, end=40e-9))

    # A truncation that appears only later in the search fails too
    simulate, _ = family()
    with pytest.raises(ValueError):
        search(lambda code: simulate(code) if code == 8 else hold_response(0.9, end=40e-9))


def test_waveform_without_the_step_fails():
    with pytest.raises(ValueError):
        search(lambda code: hold_response(0.9, step=5 * BAND))


def test_garbled_waveform_fails():
    def garbled(code):
        response = hold_response(0.9)
        response.voltage[2000] = np.nan
        return response

    with pytest.raises(ValueError):
        search(garbled)


# SEARCH


@pytest.mark.parametrize("falling", [False, True])
def test_search_finds_the_optimum_from_the_mid_code(falling):
    simulate, calls = family(falling=falling)
    result = search(simulate)
    assert result.code == 6
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)
    assert [trial.code for trial in result.tried] == calls
    assert result.settling == min(trial.settling for trial in result.tried)
    assert result.start_settling == next(trial.settling for trial in result.tried if trial.code == 8)
    assert result.settling < result.start_settling

    # Every code, to show that 6 really is the optimum of this family
    everything = {code: evaluate(code, simulate(code), BAND).settling for code in range(16)}
    assert min(everything, key=everything.get) == 6


@pytest.mark.parametrize("optimum", [0, 3, 12, 15])
def test_search_reaches_optima_near_the_ends(optimum):
    simulate, calls = family(optimum)
    assert search(simulate).code == optimum
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)


def test_search_stays_inside_its_limits():
    simulate, calls = family(optimum=6)
    result = search(simulate, start=8, low=7, high=10)
    assert result.code == 7
    assert set(calls) <= {7, 8, 9, 10}

    simulate, calls = family(optimum=6)
    search(simulate, max_runs=2)
    assert len(calls) == 2


def test_search_with_erratic_extrema_keeps_the_best():
    rng = np.random.default_rng(11)
    damping = rng.uniform(0.3, 1.2, 16)
    calls = []

    def simulate(code):
        calls.append(code)
        return hold_response(damping[code])

    result = search(simulate)
    assert len(calls) <= 6
    assert len(set(calls)) == len(calls)
    assert all(0 <= code <= 15 for code in calls)
    assert result.settling == min(trial.settling for trial in result.tried)


def test_never_settled_is_reported_as_infinite():
    simulate, _ = family()

    def short_hold(code):
        response = simulate(code)
        response.t_end = 12e-9
        return response

    result = search(short_hold)
    assert result.settling == math.inf
    assert result.start_settling == math.inf


@pytest.mark.parametrize("arguments", [
    {"start": 16}, {"start": -1}, {"start": 8.0}, {"low": 9}, {"max_runs": 0}, {"band": 0.0}, {"band": None}, {"band": "0.8m"}, {"band": np.nan},
])
def test_search_rejects_bad_arguments(arguments):
    simulate, calls = family()
    with pytest.raises(ValueError):
        search(simulate, **arguments)
    assert calls == []
