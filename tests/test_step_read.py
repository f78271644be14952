import math

import numpy as np
import pytest

from censettle import stimulus
from censettle.benches import held, step

VDD = 1.8
GRID = 0.02e-9
FAST = 1e-9             # slew and main pole of the synthetic hold
TAIL = 20e-9            # slow tail of a stretched hold
EARLY = 3e-9            # phi2e falls this long before the nominal hold end


def hold_table(samples, values, tails=None, early=EARLY, glitch=None):
    """phi2 high in hold, phi2e falling `early` before each hold end, and vout settling
    from 0.6 V to each value with a fast pole and, where given, a slow tail.

    glitch = (index, delay, height) adds a 1 ns pulse that long after the read of a
    normal hold would have come in that sample's hold."""
    tails = tails or {}
    end = samples[-1].hold_end + 5e-9
    time = np.arange(0, end, GRID)
    phi2, phi2e = np.zeros_like(time), np.zeros_like(time)
    vout = np.full_like(time, 0.6)
    for sample, value in zip(samples, values):
        inside = (time >= sample.hold_start) & (time < sample.hold_end)
        phi2[inside] = VDD
        phi2e[(time >= sample.hold_start - 1e-9) & (time < sample.hold_end - early)] = VDD
        elapsed = time[inside] - sample.hold_start
        tail = tails.get(sample.index, 0.0)
        # the tail is gone to within exp(-12) by the end of a stretched hold; it is
        # subtracted there so that the held value is exactly `value`
        residual = tail * math.exp(-(sample.hold_end - early - held.READ_LEAD - sample.hold_start) / TAIL)
        vout[inside] = value + (0.6 - value) * np.exp(-elapsed / FAST) + tail * np.exp(-elapsed / TAIL) - residual
    if glitch is not None:
        index, delay, height = glitch
        start = samples[index].hold_start + normal_length(early) + delay
        vout[(time >= start) & (time < start + 1e-9)] += height
    return {"time": time, "v(vout)": vout, "v(xdut.phi2)": phi2, "v(phi2e)": phi2e}


def normal_length(early=EARLY):
    return stimulus.PERIOD - stimulus.TRACK - early - held.READ_LEAD


def expected_tail(tail, stretched=True):
    """Read error and settling of a hold whose final value carries what is left of the tail."""
    length = normal_length()
    residual = tail * math.exp(-(length + stimulus.STRETCH) / TAIL) if stretched else 0.0
    read_error = tail * math.exp(-length / TAIL) - residual
    settling = TAIL * math.log(abs(tail) / (step.BAND + abs(residual)))
    return read_error, settling


def trim_run(tmp_path, tail, **options):
    samples = stimulus.schedule(stimulus.TRIM_LEVELS, stimulus.TRIM_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = hold_table(samples, stimulus.TRIM_LEVELS, {2: tail}, **options)
    return samples, step.analyse(table, VDD, ".", str(tmp_path / "s.csv"), stimulus.TRIM_PAIRS)


# OWN-STEP REFERENCE AND READ WINDOW


@pytest.mark.parametrize("tail", [5e-3, -5e-3, 2.5e-3])
def test_stretched_step_is_read_against_its_own_hold(tmp_path, tail):
    # a 20 ns tail of 5 mV leaves the 0.8 mV band 36.7 ns after phi2 rises and is
    # 0.417 mV at the read of a normal hold (46.7 ns), gone at the stretched read
    samples, run = trim_run(tmp_path, tail)
    read_error, settling = expected_tail(tail)
    response = run.responses["up"]
    assert response.final == pytest.approx(run.held[2].value)
    assert run.held[2].value == pytest.approx(1.3, abs=1e-9)
    assert response.t_start == pytest.approx(samples[2].hold_start, abs=0.02e-9)
    assert response.t_end - response.t_start == pytest.approx(normal_length(), abs=0.05e-9)
    assert run.read_error["up"] == pytest.approx(read_error, abs=2e-6)
    assert run.read["up"] == pytest.approx(1.3 + read_error, abs=2e-6)
    assert run.settling["up"] == pytest.approx(settling, abs=0.05e-9)
    assert run.margin["up"] == pytest.approx(normal_length() - settling, abs=0.05e-9)


def test_read_window_follows_the_measured_normal_hold(tmp_path):
    # phi2e falls 3 ns early on every sample: the window must be measured, not nominal
    for early in (0.0, EARLY):
        samples, run = trim_run(tmp_path, 5e-3, early=early)
        start, read = held.read_window(run.held, 2)
        assert read - start == pytest.approx(normal_length(early), abs=0.05e-9)
        assert held.normal_hold(run.held, 2) == pytest.approx(normal_length(early), abs=0.05e-9)
    normal = held.read_window(run.held, 1)
    assert normal == (run.held[1].hold_start, run.held[1].hold_end)


def test_stretched_hold_after_the_read_is_not_looked_at(tmp_path):
    # a 50 mV pulse 2 ns after the read would leave the band at the end of the window
    _, quiet = trim_run(tmp_path, 5e-3)
    _, pulsed = trim_run(tmp_path, 5e-3, glitch=(2, 2e-9, 50e-3))
    assert pulsed.settling["up"] == pytest.approx(quiet.settling["up"], abs=1e-12)
    assert pulsed.read_error["up"] == pytest.approx(quiet.read_error["up"], abs=1e-9)
    assert pulsed.responses["up"].final == pytest.approx(quiet.responses["up"].final, abs=1e-9)

    # the same pulse 2 ns before the read is seen
    _, early = trim_run(tmp_path, 5e-3, glitch=(2, -2e-9, 50e-3))
    assert early.settling["up"] > normal_length() - 2.5e-9


def test_tail_past_the_read_never_settles(tmp_path):
    # 40 mV of tail is still 3.3 mV at the read
    _, run = trim_run(tmp_path, 40e-3)
    assert math.isinf(run.settling["up"])
    assert run.read_error["up"] == pytest.approx(expected_tail(40e-3)[0], abs=2e-6)


# STEP SEQUENCE


def step_table(tmp_path, up_tail, down_tail):
    samples = stimulus.schedule(stimulus.STEP_LEVELS, stimulus.STEP_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    # the held values differ by a few mV, so a final value taken from another sample shows
    values = [sample.level + 1e-3 * sample.index for sample in samples]
    return samples, values, hold_table(samples, values, {6: up_tail, 8: down_tail})


@pytest.mark.parametrize("up_tail, down_tail, worst", [(5e-3, -2.5e-3, "up"), (2.5e-3, -5e-3, "down"),
                                                       (-5e-3, 2.5e-3, "up"), (-2.5e-3, 5e-3, "down")])
def test_worst_read_error_of_the_step_sequence_in_both_orders(tmp_path, up_tail, down_tail, worst):
    samples, values, table = step_table(tmp_path, up_tail, down_tail)
    run = step.analyse(table, VDD, ".", str(tmp_path / "s.csv"))
    for direction, index, tail in (("up", 6, up_tail), ("down", 8, down_tail)):
        assert run.responses[direction].final == pytest.approx(values[index], abs=1e-9)
        assert run.read_error[direction] == pytest.approx(expected_tail(tail)[0], abs=2e-6)
        assert run.settling[direction] == pytest.approx(expected_tail(tail)[1], abs=0.05e-9)
    assert step.largest(run.read_error, "read errors") == pytest.approx(run.read_error[worst])


@pytest.mark.parametrize("values, expected", [({"up": 0.4e-3, "down": -0.2e-3}, 0.4e-3),
                                              ({"up": -0.2e-3, "down": 0.4e-3}, 0.4e-3),
                                              ({"up": -0.4e-3, "down": 0.2e-3}, -0.4e-3),
                                              ({"up": 0.2e-3, "down": -0.4e-3}, -0.4e-3)])
def test_largest_keeps_its_sign_in_both_orders(values, expected):
    assert step.largest(values, "read errors") == pytest.approx(expected)
    with pytest.raises(ValueError):
        step.largest({}, "read errors")


# BROKEN INPUTS


def test_own_reference_without_a_stretched_hold_fails(tmp_path):
    samples = stimulus.schedule(stimulus.TRIM_LEVELS)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = hold_table(samples, stimulus.TRIM_LEVELS)
    with pytest.raises(ValueError, match="not stretched"):
        step.analyse(table, VDD, ".", str(tmp_path / "s.csv"), stimulus.TRIM_PAIRS)


def test_stretched_step_without_a_normal_hold_before_it_fails(tmp_path):
    # sample 0 follows the supply ramp, so it cannot give the normal hold length
    samples = stimulus.schedule([0.5, 1.3, 1.3], stretched=(1,))
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = hold_table(samples, [0.5, 1.3, 1.3])
    with pytest.raises(ValueError, match="no normal hold"):
        step.analyse(table, VDD, ".", str(tmp_path / "s.csv"), ((1, 1),))


@pytest.mark.parametrize("pairs", [(), ((2, 1),), ((2, 3),), ((0, 0),), ((2, 5),)])
def test_garbled_pairs_fail(tmp_path, pairs):
    samples = stimulus.schedule([0.5, 0.5, 1.3, 0.5], stretched=(2,))
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = hold_table(samples, [0.5, 0.5, 1.3, 0.5])
    with pytest.raises(ValueError):
        step.analyse(table, VDD, ".", str(tmp_path / "s.csv"), pairs)


def test_stretched_step_without_its_phi2e_edge_fails(tmp_path):
    samples = stimulus.schedule(stimulus.TRIM_LEVELS, stimulus.TRIM_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = hold_table(samples, stimulus.TRIM_LEVELS)
    table["v(phi2e)"][table["time"] > samples[2].hold_start] = VDD
    with pytest.raises(ValueError, match="phi2e"):
        step.analyse(table, VDD, ".", str(tmp_path / "s.csv"), stimulus.TRIM_PAIRS)
