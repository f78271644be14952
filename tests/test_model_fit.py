import math

import numpy as np
import pytest

from censettle.benches import model as bench
from censettle.measure import phase_margin
from censettle.model import FITTED, Amplifier, Reference, fit_loop

FREQUENCY = np.logspace(5, 9, 33)


def truth(**changes):
    values = dict(gm1=3.0e-3, r1=10e3, c1=1.8e-12, gm2=7.4e-3, r2=15e3, c2=6.7e-12, rz=650.0, cc=8e-12,
                  beta=0.73, load=4.6e-12, mirror_lag=2.3e-9, mirror_lead=1.1e-9, tail=0.8e-9)
    values.update(changes)
    return Amplifier(**values)


def reference():
    return Reference(coupling=0.4e-12, capacitance=9e-12, resistance=1e3)


def measured(amplifier):
    return amplifier.loop_gain(FREQUENCY) * reference().factor(FREQUENCY)


# FIT


def test_fit_finds_the_crossover_from_a_start_a_third_off():
    target = truth()
    start = truth(**{name: getattr(target, name) * factor
                     for name, factor in zip(FITTED, (1.3, 0.8, 0.7, 1.3, 1.3, 0.7, 0.7, 0.7))},
                  mirror_lead=target.mirror_lag * 0.7 / 1.8)
    fit = fit_loop(start, reference(), FREQUENCY, measured(target))
    crossover, margin = phase_margin(FREQUENCY, measured(target))
    found, found_margin = phase_margin(FREQUENCY, measured(fit))
    assert found == pytest.approx(crossover, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    # the start itself is more than 10% off in crossover, so the fit has done the work
    assert abs(phase_margin(FREQUENCY, measured(start))[0] / crossover - 1) > 0.1
    assert fit.rz == start.rz and fit.cc == start.cc and fit.beta == start.beta


def test_fit_keeps_the_mirror_zero_above_its_pole():
    fit = fit_loop(truth(), reference(), FREQUENCY, measured(truth(mirror_lead=0.2e-9)))
    assert 0 < fit.mirror_lead < fit.mirror_lag


@pytest.mark.parametrize("gain", [np.full(33, math.nan), np.zeros(33), np.ones(5)])
def test_fit_refuses_a_bad_loop(gain):
    frequency = FREQUENCY if gain.size == 33 else FREQUENCY[:5]
    with pytest.raises(ValueError):
        fit_loop(truth(), reference(), frequency, gain)


def test_fit_needs_a_mirror_and_tail_to_start_from():
    with pytest.raises(ValueError):
        fit_loop(truth(tail=0.0), reference(), FREQUENCY, measured(truth()))


# THE BENCH'S READING


def write_probe(folder, level, gain, frequency=FREQUENCY):
    # with the current run all zero and no current in the voltage run, Tian's T is v / (1 - v)
    voltage = gain / (1 + gain)
    zero = np.zeros_like(frequency)
    for run, rows in (("v", (voltage, zero)), ("i", (zero, zero))):
        lines = [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {b.imag:.10e}"
                 for f, a, b in zip(frequency, *(np.asarray(item, dtype=complex) for item in rows))]
        (folder / f"loop_{run}_{level}").write_text("\n".join(lines) + "\n")


def test_loop_is_read_from_both_probe_runs(tmp_path):
    gain = measured(truth())
    write_probe(tmp_path, 0.9, gain)
    frequency, found = bench.read_loop(tmp_path, 0.9)
    assert frequency == pytest.approx(FREQUENCY)
    assert found == pytest.approx(gain, rel=1e-8)


def test_loop_reading_fails_on_a_missing_or_mismatched_run(tmp_path):
    with pytest.raises((OSError, ValueError)):
        bench.read_loop(tmp_path, 0.9)
    write_probe(tmp_path, 0.9, measured(truth()))
    lines = (tmp_path / "loop_i_0.9").read_text().splitlines()
    (tmp_path / "loop_i_0.9").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        bench.read_loop(tmp_path, 0.9)


def point_with_loop(model, gain):
    return bench.Point(level=0.9, amplifier=model, slew=None, reference=reference(), values={}, figures={},
                       start=model, loop=(FREQUENCY, gain))


@pytest.mark.parametrize("scale, sign", [(1.2, -1), (0.8, 1)])
def test_agreement_sign_follows_the_faster_loop(scale, sign):
    # transistors with 20% more gain cross over higher, so the model reads low
    model = truth()
    figures = bench.loop_agreement(point_with_loop(model, measured(model) * scale))
    assert np.sign(figures["crossover_error_pct"]) == sign
    assert abs(figures["crossover_error_pct"]) > 10
    assert figures["fit_magnitude_db"] == pytest.approx(abs(20 * math.log10(scale)), rel=1e-6)
    assert figures["fit_phase_deg"] == pytest.approx(0.0, abs=1e-9)


def test_agreement_of_the_model_with_itself_is_nil():
    model = truth()
    figures = bench.loop_agreement(point_with_loop(model, measured(model)))
    assert figures["crossover_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pm_error_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0.9, 1.2, 1.0), (1.2, 1.0, 0.9)])
def test_report_takes_the_worst_level_in_either_order(order, capsys):
    model = truth()
    bench.report_agreement([bench.loop_agreement(point_with_loop(model, measured(model) * scale))
                            for scale in order])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    worst = bench.loop_agreement(point_with_loop(model, measured(model) * 1.2))
    assert float(printed["crossover_error_pct"]) == pytest.approx(worst["crossover_error_pct"], rel=1e-3)
    assert float(printed["fit_magnitude_db"]) == pytest.approx(worst["fit_magnitude_db"], rel=1e-3)


# THE SOLVER ON THE FITTED LOOP


@pytest.mark.parametrize("frequency", [1e6, 4.6e7, 2e8])
def test_solver_closes_the_same_loop_as_the_model(frequency):
    from numpy.polynomial import polynomial
    from censettle import solver
    target = truth()
    loop = bench.solver_loop(target, reference())
    numerator, denominator = solver.closed_loop(loop)
    s = 2j * np.pi * frequency / solver.frequency_scale(loop)
    closed = polynomial.polyval(s, numerator) / polynomial.polyval(s, denominator)
    gain = target.gain(frequency)
    expected = gain / (1 + target.loop_gain(frequency) * reference().factor(frequency))
    assert closed == pytest.approx(expected, rel=1e-9)


def test_two_pole_rule_ignores_the_mirror_and_vcm():
    from censettle import solver
    loop = bench.solver_loop(truth(), reference())
    plain = bench.solver_loop(truth(mirror_lag=0.0, mirror_lead=0.0, tail=0.0),
                              Reference(coupling=0.0, capacitance=9e-12, resistance=1e3))
    assert solver.two_pole_sizing(loop, 1e-3) == pytest.approx(solver.two_pole_sizing(plain, 1e-3), rel=1e-9)
    assert solver.settle(loop, 1e-3) != pytest.approx(solver.settle(plain, 1e-3), rel=1e-3)


@pytest.mark.parametrize("factor", [((1.0, math.nan), (1.0,)), ((2.0,), (1.0,)), ((1.0,),), ((), (1.0,))])
def test_solver_refuses_a_bad_factor(factor):
    from censettle import solver
    loop = bench.solver_loop(truth(), reference())
    with pytest.raises(ValueError):
        solver.Amplifier(**{**loop.__dict__, "first_stage": factor})


def test_fit_leaves_out_the_points_above_its_limit():
    target = truth()
    gain = measured(target)
    spoiled = np.where(FREQUENCY > 3e8, gain * np.exp(-1j * np.radians(40)), gain)
    fit = fit_loop(truth(gm1=3.3e-3), reference(), FREQUENCY, spoiled, limit=3e8)
    crossover, margin = phase_margin(FREQUENCY, gain)
    assert phase_margin(FREQUENCY, measured(fit))[0] == pytest.approx(crossover, rel=0.01)
    with pytest.raises(ValueError):
        fit_loop(truth(), reference(), FREQUENCY, gain, limit=2e5)


def test_solver_loop_without_a_reference_has_no_kick():
    loop = bench.solver_loop(truth())
    assert loop.feedback == ((1.0,), (1.0,))
    assert loop.first_stage[1] == pytest.approx((1.0, 2.3e-9 + 0.8e-9, 2.3e-9 * 0.8e-9))
