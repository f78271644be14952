import math

import numpy as np
import pytest

from censettle import stimulus
from censettle.benches import held, noise
from censettle.benches.step import BAND, analyse
from censettle.tolerance import periods, retune
from censettle.waves import column, read_table, report

VDD = 1.8


# STIMULUS


def test_schedule_timing():
    samples = stimulus.schedule([0.5, 1.3, 1.3], stretched=(1,))
    first, second, third = samples
    assert first.track_start == pytest.approx(stimulus.START)
    assert first.hold_start - first.track_start == pytest.approx(stimulus.TRACK)
    assert first.hold_end - first.hold_start == pytest.approx(stimulus.PERIOD - stimulus.TRACK)
    assert second.hold_end - second.hold_start == pytest.approx(
        stimulus.PERIOD - stimulus.TRACK + stimulus.STRETCH)
    assert third.track_start == pytest.approx(second.hold_end)
    assert [s.stretched for s in samples] == [False, True, False]


def test_clock_rises_at_track_and_falls_at_hold():
    samples = stimulus.schedule([0.9, 0.9])
    points = stimulus.clock_pwl(samples, vdd="v")
    rising = [t for (t, v), (t_next, v_next) in zip(points, points[1:]) if v == "0" and v_next == "{v}"]
    falling = [t for (t, v), (t_next, v_next) in zip(points, points[1:]) if v == "{v}" and v_next == "0"]
    assert rising[:2] == pytest.approx([s.track_start for s in samples])
    assert falling == pytest.approx([s.hold_start for s in samples])
    # one last rise ends the final hold
    assert rising[-1] == pytest.approx(samples[-1].hold_end)


def test_input_moves_inside_the_hold_of_the_sample_before():
    samples = stimulus.schedule([0.5, 1.3, 1.3])
    points = stimulus.input_pwl(samples)
    assert points[0] == (0.0, "0.5")
    (t_leave, leave), (t_arrive, arrive) = points[1], points[2]
    assert (leave, arrive) == ("0.5", "1.3")
    assert samples[0].hold_start < t_leave < t_arrive < samples[1].track_start
    assert len(points) == 3


def test_schedule_round_trip(tmp_path):
    samples = stimulus.schedule(stimulus.STEP_LEVELS, stimulus.STEP_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    back = stimulus.read_schedule(tmp_path / "s.csv")
    assert [s.level for s in back] == stimulus.STEP_LEVELS
    assert [s.stretched for s in back] == [s.stretched for s in samples]
    assert back[-1].hold_end == pytest.approx(samples[-1].hold_end, rel=1e-4)


@pytest.mark.parametrize("text", ["", "time,level\n1,2\n", "index,level,track_start,hold_start,hold_end,stretched\n",
                                  "index,level,track_start,hold_start,hold_end,stretched\n0,0.5,1e-7\n"])
def test_garbled_schedule_fails(tmp_path, text):
    path = tmp_path / "s.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        stimulus.read_schedule(path)


def test_each_step_is_read_against_its_own_stretched_hold():
    sequences = ((stimulus.STEP_LEVELS, stimulus.STEP_STRETCHED, stimulus.STEP_PAIRS),
                 (stimulus.TRIM_LEVELS, stimulus.TRIM_STRETCHED, stimulus.TRIM_PAIRS))
    for levels, stretched, pairs in sequences:
        assert sorted(step for step, _ in pairs) == sorted(stretched)
        for (step, reference), sign in zip(pairs, (1, -1)):
            assert reference == step
            assert sign * (levels[step] - levels[step - 1]) == pytest.approx(0.8)
            # the period before the step is a normal one, so the read window can be measured on it
            assert step - 1 not in stretched and step - 1 >= 1
    assert [stimulus.STEP_LEVELS[step] for step, _ in stimulus.STEP_PAIRS] == [1.3, 0.5]


def test_step_sequence_is_no_longer_than_before():
    samples = stimulus.schedule(stimulus.STEP_LEVELS, stimulus.STEP_STRETCHED)
    assert stimulus.end_time(samples) <= 2.2e-6 + 5e-9


# WAVEFORM FILES


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table(tmp_path):
    write_table(tmp_path / "w.txt", ["time", "v(vout)"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    table = read_table(tmp_path / "w.txt")
    assert column(table, "v(vout)") == pytest.approx([1, 2, 3])
    with pytest.raises(ValueError):
        column(table, "v(x)")


@pytest.mark.parametrize("text", ["time v(vout)\n", "time v(vout)\n0 1\n1 x\n", "time v(vout)\n0 1\n1 2 3\n",
                                  "time v(vout)\n0 1\n1 nan\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "none.txt")


def test_report_prints_never_settled_far_past_the_limit(capsys):
    report("a", math.inf)
    report("b", -math.inf)
    report("c", 1.23456)
    assert capsys.readouterr().out.split("\n")[:3] == ["a = 1e+30", "b = -1e+30", "c = 1.235"]
    with pytest.raises(ValueError):
        report("d", math.nan)


# HELD VALUES AND SETTLING


def clocked_table(samples, values, settle_tau=2e-9, ring=0.0, step=0.05e-9):
    """phi2 high in hold, phi2e falling at the hold end, vout settling to each value in hold."""
    end = samples[-1].hold_end + 5e-9
    time = np.arange(0, end, step)
    phi2 = np.zeros_like(time)
    phi2e = np.zeros_like(time)
    vout = np.full_like(time, 0.6)
    for sample, value in zip(samples, values):
        inside = (time >= sample.hold_start) & (time < sample.hold_end)
        phi2[inside] = VDD
        phi2e[(time >= sample.hold_start - 1e-9) & (time < sample.hold_end)] = VDD
        elapsed = time[inside] - sample.hold_start
        decay = np.exp(-elapsed / settle_tau)
        vout[inside] = value + (0.6 - value) * decay * np.cos(ring * elapsed)
    return {"time": time, "v(vout)": vout, "v(xdut.phi2)": phi2, "v(phi2e)": phi2e}


def test_held_values_are_read_before_phi2e_falls(tmp_path):
    samples = stimulus.schedule([0.5, 0.7, 1.1])
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = clocked_table(samples, [0.5, 0.7, 1.1])
    values = held.held_values(table, tmp_path / "s.csv", VDD)
    assert [item.value for item in values] == pytest.approx([0.5, 0.7, 1.1], abs=1e-6)
    for item, sample in zip(values, samples):
        assert item.hold_end == pytest.approx(sample.hold_end - held.READ_LEAD, abs=0.1e-9)
        assert item.hold_start == pytest.approx(sample.hold_start, abs=0.1e-9)


def test_held_values_fail_without_an_edge(tmp_path):
    samples = stimulus.schedule([0.5, 0.7])
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    table = clocked_table(samples, [0.5, 0.7])
    table["v(phi2e)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        held.held_values(table, tmp_path / "s.csv", VDD)


@pytest.mark.parametrize("errors,expected", [((0.0, 2e-3, -5e-3), -5e-3), ((0.0, -5e-3, 2e-3), -5e-3),
                                             ((0.0, 5e-3, -2e-3), 5e-3), ((9.0, 1e-3, 0.0), 1e-3)])
def test_worst_error_in_both_orders(errors, expected):
    samples = stimulus.schedule([0.5, 0.6, 0.7])
    items = [held.Held(s, s.hold_start, s.hold_end, s.level + e) for s, e in zip(samples, errors)]
    assert held.worst_error(items) == pytest.approx(expected)


def test_settling_of_a_known_exponential(tmp_path):
    # up step 0.5 -> 1.3 at sample 2 settles as exp(-t/tau) from 0.6 V, so it
    # leaves the 0.8 mV band at tau ln(0.7 / 0.8e-3), and the window is a normal hold's
    levels = stimulus.TRIM_LEVELS
    samples = stimulus.schedule(levels, stimulus.TRIM_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    tau = 2e-9
    table = clocked_table(samples, levels, settle_tau=tau, step=0.02e-9)
    run = analyse(table, VDD, ".", str(tmp_path / "s.csv"), stimulus.TRIM_PAIRS)
    expected = tau * math.log(0.7 / BAND)
    assert run.settling["up"] == pytest.approx(expected, abs=0.05e-9)
    assert run.margin["up"] == pytest.approx(stimulus.PERIOD - stimulus.TRACK - held.READ_LEAD - expected,
                                             abs=0.1e-9)


def test_a_step_held_off_its_level_still_settles_against_itself(tmp_path):
    # the step sample settles 5 mV away from its level; its own stretched hold is the
    # final value, so it settles, and the repeat memory of the step bench shows the offset
    levels = stimulus.TRIM_LEVELS
    samples = stimulus.schedule(levels, stimulus.TRIM_STRETCHED)
    stimulus.write_schedule(tmp_path / "s.csv", samples)
    values = list(levels)
    values[2] += 5e-3
    table = clocked_table(samples, values)
    run = analyse(table, VDD, ".", str(tmp_path / "s.csv"), stimulus.TRIM_PAIRS)
    assert run.responses["up"].final == pytest.approx(values[2], abs=1e-9)
    assert math.isfinite(run.settling["up"])
    assert run.read_error["up"] == pytest.approx(0.0, abs=1e-6)


# NOISE


def write_op(path, x, vcm):
    path.write_text(f" 1.8 {x:.6e} 1.8 {vcm:.6e}\n")


def test_linear_operating_point_passes(tmp_path):
    write_op(tmp_path / "op.txt", 0.602, 0.6)
    noise.check_linear(tmp_path / "op.txt")


@pytest.mark.parametrize("x", [0.19, 1.79, 0.66])
def test_railed_operating_point_fails(tmp_path, x):
    write_op(tmp_path / "op.txt", x, 0.6)
    with pytest.raises(ValueError):
        noise.check_linear(tmp_path / "op.txt")


def test_garbled_or_missing_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("1.8 0.6\n")
    with pytest.raises(ValueError):
        noise.check_linear(tmp_path / "op.txt")
    with pytest.raises(ValueError):
        noise.check_linear(tmp_path / "none.txt")
    with pytest.raises(ValueError):
        noise.spectrum(tmp_path / "none.txt")


# TOLERANCE RERUN


def test_retune_the_tolerance():
    deck = ("* t\n.options reltol=1e-5 vntol=1e-8 method=gear\n.param tstop=2005.0n\n"
            ".tran 0.1n {tstop} 0 20p\n.control\nrun\n.endc\n")
    tight = retune(deck, reltol="1e-6")
    assert ".options reltol=1e-6 vntol=1e-8 method=gear" in tight
    assert ".tran 0.1n {tstop} 0 20p\n" in tight
    assert ".control\nset num_threads=1\nrun" in tight
    assert periods(deck) == pytest.approx(20.05)
    with pytest.raises(ValueError):
        retune("* t\n.tran 1n 10n\n.control\n", reltol="1e-6")
    with pytest.raises(ValueError):
        periods("* t\n")


def test_retune_the_maximum_step():
    deck = "* t\n.options reltol=1e-5\n.tran 0.1n {tstop} 0 20p\n.control\nrun\n.endc\n"
    coarse = retune(deck, maxstep="50p")
    assert ".tran 0.1n {tstop} 0 50p\n" in coarse
    assert ".options reltol=1e-5\n" in coarse
    # a deck without a maximum step, or with two transients, is refused
    with pytest.raises(ValueError):
        retune("* t\n.tran 0.1n {tstop}\n.control\n", maxstep="50p")
    with pytest.raises(ValueError):
        retune(deck + ".tran 0.1n 1u 0 20p\n", maxstep="50p")
