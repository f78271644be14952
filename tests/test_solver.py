import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from censettle import solver
from censettle.benches.solver import macromodel_deck, normalized_step, settling_of
from censettle.solver import (Amplifier, SizingError, StepResponse, cancelling_rz, closed_loop,
                              decompressed_sizing, frequency_scale, settle, two_pole_sizing)

# Published macromodel and sizing at a 1% bound, thesis "Operational Amplifier Compensation
# using Doublet-Decompression for Switched-Capacitor Circuits", section "Compensation Considerations"
MACROMODEL = Amplifier(gm1=85e-6, r1=826.45e3, c1=1.07e-12, gm2=250e-6, r2=187.26e3, c2=10.3e-12,
                       rz=15.5e3, cc=3.54e-12)

# Ideal integrators: with the output pole cancelled, the loop is beta gm1 / (s Cc) with one
# pole at gm2 Cc / (C1 (Cc + C2)), so the two-pole optimum has a closed form.
INTEGRATOR = Amplifier(gm1=1e-3, r1=1e15, c1=0.5e-12, gm2=10e-3, r2=1e15, c2=3e-12, rz=1e3, cc=4e-12,
                       beta=0.8, c_first=0.2e-12, c_load=2e-12)


def damping(band):
    return -math.log(band) / math.hypot(math.pi, math.log(band))


def integrator_optimum(amp, band):
    c1, c2 = amp.c1 + amp.c_first, amp.c2 + amp.c_load
    k = 4 * damping(band) ** 2 * amp.beta * amp.gm1 * c1
    cc = (k + math.sqrt(k * k + 4 * amp.gm2 * k * c2)) / (2 * amp.gm2)
    return 1 / amp.gm2 + c2 / (amp.gm2 * cc), cc


def nodal_response(amp, omega):
    """vout / vin from the two node equations, solved at each frequency."""
    values = []
    for s in 1j * np.asarray(omega):
        branch = 1 / (amp.rz + 1 / (s * amp.cc))
        matrix = np.array([[1 / amp.r1 + s * (amp.c1 + amp.c_first) + branch, -branch - amp.beta * amp.gm1],
                           [amp.gm2 - branch, 1 / amp.r2 + amp.g_load + s * (amp.c2 + amp.c_load) + branch]])
        values.append(np.linalg.solve(matrix, [-amp.gm1, 0])[1])
    return np.array(values)


# TRANSFER FUNCTION AND STEP RESPONSE

def test_closed_loop_matches_the_node_equations():
    amp = MACROMODEL.sized(18.2e3, 3.27e-12)
    omega = np.logspace(2, 10, 9)
    numerator, denominator = closed_loop(amp)
    x = 1j * omega / frequency_scale(amp)
    model = np.polynomial.polynomial.polyval(x, numerator) / np.polynomial.polynomial.polyval(x, denominator)
    assert np.allclose(model, nodal_response(amp, omega), rtol=1e-9)
    gain = 85e-6 * 826.45e3 * 250e-6 * 187.26e3
    assert model[0].real == pytest.approx(gain / (1 + gain), rel=1e-6)


def test_zero_in_left_half_plane_past_one_over_gm2():
    assert solver.zero(MACROMODEL.sized(18.2e3, 3.27e-12)) == pytest.approx(-1 / (3.27e-12 * 14.2e3))
    assert solver.zero(MACROMODEL.sized(2e3, 3.27e-12)) > 0


def test_step_response_matches_scipy():
    amp = MACROMODEL.sized(18.2e3, 3.27e-12)
    numerator, denominator = closed_loop(amp)
    scale = frequency_scale(amp)
    powers = scale ** -np.arange(4.0)
    system = signal.lti((numerator * powers[:2])[::-1], (denominator * powers)[::-1])
    t = np.linspace(0, 400e-9, 4001)
    _, reference = signal.step(system, T=t)
    response = StepResponse(amp)
    assert np.allclose(response.value(t), reference / (numerator[0] / denominator[0]), atol=1e-6)
    assert response.value(0.0) == pytest.approx(0.0, abs=1e-12)


def test_unstable_loop_fails():
    # right-half-plane zero (Rz under 1/gm2) below a fast loop
    with pytest.raises(ValueError, match="unstable"):
        StepResponse(replace(MACROMODEL, gm1=1e-3, rz=1.0, cc=1e-12))


# TWO-POLE START

@pytest.mark.parametrize("band", [0.01, 0.001])
def test_two_pole_sizing_has_the_closed_form(band):
    rz, cc = two_pole_sizing(INTEGRATOR, band)
    expected_rz, expected_cc = integrator_optimum(INTEGRATOR, band)
    assert cc == pytest.approx(expected_cc, rel=1e-6)
    assert rz == pytest.approx(expected_rz, rel=1e-6)


@pytest.mark.parametrize("band", [0.01, 0.001])
def test_two_pole_step_overshoots_by_the_band(band):
    amp = INTEGRATOR.sized(*two_pole_sizing(INTEGRATOR, band))
    response = StepResponse(amp)
    (t_peak, peak, kind), (_, valley, _) = response.extrema(band, count=2)
    zeta = damping(band)
    unity = amp.beta * amp.gm1 / amp.cc
    natural = 2 * zeta * unity
    assert kind == 1
    assert peak == pytest.approx(1 + band, abs=1e-6 * band)
    assert valley == pytest.approx(1 - band ** 2, abs=1e-6 * band)
    assert t_peak == pytest.approx(math.pi / (natural * math.sqrt(1 - zeta ** 2)), rel=1e-6)

    # first entry into the band on the rise, from the second-order step
    sigma, omega = zeta * natural, natural * math.sqrt(1 - zeta ** 2)

    def rise(t):
        return math.exp(-sigma * t) * (math.cos(omega * t) + sigma / omega * math.sin(omega * t)) - band

    assert settle(amp, band) == pytest.approx(brentq(rise, 1e-12, t_peak, xtol=1e-18), rel=1e-6)


def test_two_pole_rule_lands_near_the_published_sizing():
    rz, cc = two_pole_sizing(MACROMODEL, 0.01)
    assert rz == pytest.approx(15.5e3, rel=0.02)
    assert cc == pytest.approx(3.54e-12, rel=0.02)
    assert cancelling_rz(MACROMODEL, cc) == pytest.approx(rz)


# DECOMPRESSED SIZING

@pytest.fixture(scope="module", params=[0.01, 0.001])
def solved(request):
    return request.param, decompressed_sizing(MACROMODEL, request.param)


def test_extrema_sit_on_the_bounds(solved):
    band, sizing = solved
    response = StepResponse(MACROMODEL.sized(sizing.rz, sizing.cc))
    t = np.linspace(0, 3 * sizing.valley[0], 300001)
    error = response.error(t)
    rise = t < sizing.peak[0]
    assert sizing.peak[1] == pytest.approx(1 + band, abs=1e-5 * band)
    assert sizing.valley[1] == pytest.approx(1 - band, abs=1e-5 * band)
    assert error.max() == pytest.approx(band, abs=1e-5 * band)
    assert error[~rise].min() == pytest.approx(-band, abs=1e-5 * band)
    assert np.all(np.abs(error[t > sizing.valley[0]]) <= band * (1 + 1e-5))
    assert sizing.peak[0] < sizing.valley[0]


def test_decompressed_is_faster_than_two_pole(solved):
    band, sizing = solved
    assert sizing.settling < sizing.peak[0]
    assert sizing.settling < 0.9 * settle(MACROMODEL.sized(*sizing.start), band)


def test_published_decompressed_sizing_is_reproduced():
    sizing = decompressed_sizing(MACROMODEL, 0.01)
    assert sizing.rz == pytest.approx(18.2e3, rel=0.05)
    assert sizing.cc == pytest.approx(3.27e-12, rel=0.05)
    assert sizing.rz > sizing.start[0] and sizing.cc < sizing.start[1]


# FAILURES

@pytest.mark.parametrize("change", [{"c1": -1e-12}, {"c2": 0.0}, {"gm2": None}, {"r1": math.nan},
                                    {"c_load": -1e-15}, {"beta": 1.2}, {"beta": 0.0}, {"gm1": "85u"},
                                    {"cc": True}])
def test_bad_parameters_fail(change):
    values = dict(gm1=85e-6, r1=826.45e3, c1=1.07e-12, gm2=250e-6, r2=187.26e3, c2=10.3e-12,
                  rz=15.5e3, cc=3.54e-12)
    with pytest.raises(ValueError):
        Amplifier(**{**values, **change})


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        Amplifier(gm1=85e-6, r1=826.45e3, c1=1.07e-12, gm2=250e-6, r2=187.26e3, c2=10.3e-12, rz=15.5e3)


@pytest.mark.parametrize("band", [0.0, -0.01, 0.5, 2.0, None, math.inf])
def test_bad_band_fails(band):
    with pytest.raises(ValueError):
        decompressed_sizing(MACROMODEL, band)


def test_band_with_no_two_pole_start_fails():
    # a gain of 8.5 never underdamps the pair enough for a 30% overshoot
    amp = Amplifier(gm1=85e-6, r1=20e3, c1=1.07e-12, gm2=250e-6, r2=20e3, c2=10.3e-12, rz=15.5e3, cc=3.54e-12)
    with pytest.raises(SizingError, match="two-pole"):
        decompressed_sizing(amp, 0.3)


def test_unreached_bounds_fail():
    # with a 10 uS second stage the peak contour breaks off before the valley reaches 30%
    with pytest.raises(SizingError, match="no sizing puts the extrema"):
        decompressed_sizing(replace(MACROMODEL, gm2=10e-6), 0.3)


def test_evaluation_cap_fails(monkeypatch):
    monkeypatch.setattr(solver, "MAX_EVALUATIONS", 3)
    with pytest.raises(SizingError):
        decompressed_sizing(MACROMODEL, 0.01)


# BENCH MEASUREMENTS

def test_normalized_step_divides_by_the_tail():
    t = np.linspace(0, 1e-6, 2001)
    v = 2 * (1 - np.exp(-t / 20e-9))
    normalized = normalized_step(t, v)
    assert normalized[-1] == pytest.approx(1.0, abs=1e-12)
    assert normalized[100] == pytest.approx(1 - math.exp(-2.5), rel=1e-9)


@pytest.mark.parametrize("t, v", [
    (np.linspace(0, 1e-6, 2001), 1 - np.exp(-np.linspace(0, 1e-6, 2001) / 300e-9)),
    (np.linspace(0, 1e-6, 2001), -np.ones(2001)),
    (np.linspace(0, 1e-6, 2001), np.full(2001, np.nan)),
    (np.linspace(0, 1e-6, 5), np.ones(5)),
    (np.linspace(0, 1e-6, 20), np.ones(19)),
])
def test_normalized_step_rejects_unsettled_or_garbled(t, v):
    with pytest.raises(ValueError):
        normalized_step(t, v)


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settling_of_a_damped_step(direction):
    t = np.linspace(0, 1e-6, 200001)
    sigma, omega = 2e7, 3e7
    error = direction * np.exp(-sigma * t) * np.cos(omega * t)
    settled = settling_of(t, 1 + error, band=0.01)
    # the last exit sits on an envelope peak near where exp(-sigma t) meets the band
    assert math.log(100) / sigma - math.pi / omega < settled <= math.log(100) / sigma
    assert abs(1 + error[np.searchsorted(t, settled) - 1] - 1) > 0.0099


def test_macromodel_deck_carries_the_sizing(tmp_path):
    text = macromodel_deck(18.3e3, 3.25e-12, 20e-12)
    assert ".param rz=18300 cc=3.25e-12" in text
    assert ".tran 1n 2e-06 0 2e-11" in text
    broken = tmp_path / "broken.sp"
    broken.write_text("title\n.tran 1n 1u\n.end\n")
    with pytest.raises(ValueError):
        macromodel_deck(18.3e3, 3.25e-12, 20e-12, template=broken)
