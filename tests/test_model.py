import math

import numpy as np
import pytest
from scipy.constants import Boltzmann

from censettle import deck
from censettle.benches import model as bench
from censettle.measure import last_exit
from censettle.model import (Amplifier, HoldStart, Kick, Reference, Slew, StaticTransfer, Switch, rk4,
                             hold_derivative, hold_step, initial_state, ktc_samples, open_loop,
                             second_stage, settle_error_pct, sfdr_db, track, track_state)

RECORD, BIN, RATE = 4096, 2003, 10e6


def amplifier(**changes):
    values = dict(gm1=3.2e-3, r1=10e3, c1=2.2e-12, gm2=6.5e-3, r2=16e3, c2=5.5e-12, rz=640.0,
                  cc=8e-12, beta=0.66, load=4.4e-12)
    values.update(changes)
    return Amplifier(**values)


def quiet_reference():
    return Reference(coupling=0.0, capacitance=8e-12, resistance=1e3)


def nodal_gain(a, frequency):
    """vout / vid from the three node equations at n1, the Rz-Cc joint and the output."""
    s = 2j * np.pi * frequency
    c2 = a.c2 + a.load
    admittance = np.array([
        [1 / a.r1 + s * a.c1 + 1 / a.rz, -1 / a.rz, 0],
        [-1 / a.rz, 1 / a.rz + s * a.cc, -s * a.cc],
        [a.gm2, -s * a.cc, 1 / a.r2 + s * c2 + s * a.cc],
    ], dtype=complex)
    drive = np.array([-a.gm1, 0, 0], dtype=complex)
    return np.linalg.solve(admittance, drive)[2]


# SMALL-SIGNAL AMPLIFIER


@pytest.mark.parametrize("frequency", [1e2, 1e6, 3e7, 1e8, 1e9])
def test_transfer_function_matches_the_node_equations(frequency):
    a = amplifier()
    assert a.gain(frequency) == pytest.approx(nodal_gain(a, frequency), rel=1e-9)


def test_dc_gain_and_dominant_pole():
    a = amplifier()
    assert a.dc_gain == pytest.approx(3.2e-3 * 10e3 * 6.5e-3 * 16e3)
    assert abs(a.gain(1e-3)) == pytest.approx(a.dc_gain, rel=1e-6)
    # Miller approximation of the dominant pole
    assert abs(a.poles()[0]) == pytest.approx(1 / (a.gm2 * a.r1 * a.r2 * a.cc), rel=0.05)


@pytest.mark.parametrize("rz, half_plane", [(640.0, -1), (100.0, 1)])
def test_zero_moves_to_the_left_half_plane_above_one_over_gm2(rz, half_plane):
    a = amplifier(rz=rz)
    assert np.sign(a.zero()) == half_plane
    assert abs(a.zero()) == pytest.approx(1 / (a.cc * abs(1 / a.gm2 - rz)))


def test_zero_leaves_at_rz_of_one_over_gm2():
    assert math.isinf(amplifier(gm2=5e-3, rz=200.0).zero())


def test_closed_loop_pole_of_a_single_pole_loop():
    # far non-dominant poles: the loop closes at beta gm1 / Cc
    a = amplifier(c1=1e-16, c2=1e-16, load=0.0, gm2=1.0, rz=1.0)
    pole = a.closed_loop_poles()[0]
    assert abs(pole.imag) < 1e-6 * abs(pole)
    assert -pole.real == pytest.approx(a.beta * a.gm1 / a.cc, rel=0.01)


def test_interpolated_fields_follow_the_level():
    stacked = amplifier(gm1=np.array([3e-3, 4e-3]), beta=np.array([0.6, 0.7]))
    middle = stacked.at([0.5, 1.3], 0.9)
    assert middle.gm1 == pytest.approx(3.5e-3)
    assert middle.beta == pytest.approx(0.65)
    assert middle.rz == pytest.approx(640.0)


@pytest.mark.parametrize("changes", [dict(gm1=0.0), dict(cc=-8e-12), dict(beta=1.5), dict(beta=0.0),
                                     dict(load=-1e-12), dict(r2=math.nan), dict(rz=None)])
def test_bad_amplifier_fails(changes):
    with pytest.raises((ValueError, TypeError)):
        amplifier(**changes)


# LARGE-SIGNAL HOLD


MIRRORED = dict(mirror_lag=2.7e-9, mirror_lead=1.3e-9, tail=2.2e-9)


@pytest.mark.parametrize("changes", [{}, MIRRORED])
def test_linearised_hold_has_the_closed_loop_poles(changes):
    a = amplifier(**changes)
    slew = Slew(tail=400e-6, output=800e-6, degeneration=57.0, mirror_degeneration=2.6)
    reference = quiet_reference()
    jacobian = np.empty((6, 6))
    for column in range(6):
        delta = np.zeros(6)
        delta[column] = 1e-9
        jacobian[:, column] = (hold_derivative(a, slew, reference, delta)
                               - hold_derivative(a, slew, reference, -delta)) / 2e-9
    found = np.linalg.eigvals(jacobian)
    # the mirror and the tail node, when left out, keep still
    found = found[np.abs(found) > 1.0]
    expected = np.append(a.closed_loop_poles(), -1 / (1e3 * 8e-12))
    assert found.size == expected.size
    for pole in expected:
        assert np.min(np.abs(found - pole)) < 1e-3 * abs(pole)


def test_mirror_doublet_and_tail_in_the_transfer_function():
    plain, mirrored = amplifier(), amplifier(**MIRRORED)
    assert mirrored.gain(1e3) == pytest.approx(plain.gain(1e3), rel=1e-4)
    frequency = 1e8
    s = 2j * np.pi * frequency
    share = 1 - 1.3 / 2.7
    factor = ((1 + s * 1.3e-9) / (1 + s * 2.7e-9)
              - share * s * 2.2e-9 / (1 + s * 2.2e-9) * s * 2.7e-9 / (1 + s * 2.7e-9))
    assert mirrored.gain(frequency) == pytest.approx(plain.gain(frequency) * factor, rel=1e-9)
    # the mirror's pole, zero and the tail are poles and zeros of the loop
    poles = np.abs(mirrored.poles())
    assert np.min(np.abs(poles - 1 / 2.7e-9)) < 1e-6 / 2.7e-9
    assert np.min(np.abs(poles - 1 / 2.2e-9)) < 1e-6 / 2.2e-9


@pytest.mark.parametrize("changes", [dict(mirror_lag=1e-9, mirror_lead=2e-9), dict(tail=-1e-9),
                                     dict(mirror_lag=math.nan)])
def test_bad_mirror_or_tail_fails(changes):
    with pytest.raises(ValueError):
        amplifier(**changes)


def test_second_stage_slope_and_cut_off():
    slew = Slew(tail=400e-6, output=800e-6, degeneration=57.0)
    gm2 = 6.5e-3
    assert second_stage(0.0, slew, gm2) == pytest.approx(800e-6)
    slope = (second_stage(1e-5, slew, gm2) - second_stage(-1e-5, slew, gm2)) / 2e-5
    assert slope == pytest.approx(gm2, rel=1e-4)
    assert second_stage(-0.5, slew, gm2) < 800e-6 * 1e-2
    # far up the source resistor carries most of the swing, on the law itself
    current = second_stage(0.5, slew, gm2)
    thermal = 800e-6 * (1 / gm2 - 57.0)
    assert thermal * math.log(current / 800e-6) + 57.0 * (current - 800e-6) == pytest.approx(0.5, rel=1e-9)
    assert 57.0 * (current - 800e-6) > 0.5 / 2
    with pytest.raises(ValueError):
        second_stage(0.0, Slew(tail=400e-6, output=800e-6, degeneration=1e3), gm2)


def small_loop(**changes):
    # one pole at beta gm1 / Cc: n1 and the output are fast, and Rz of 1/gm2 takes the zero away
    return amplifier(c1=0.2e-12, c2=0.2e-12, load=0.0, gm2=20e-3, rz=50.0, r1=1e6, r2=1e4, **changes)


def test_small_step_settles_as_a_single_pole():
    a = small_loop()
    slew = Slew(tail=1.0, output=1.0, degeneration=0.0)
    start = HoldStart(sampled=0.91, previous=0.91, track=0.91, final=0.9, c_converter=0.0)
    time, voltage = hold_step(a, slew, quiet_reference(), start, 40e-9, step=2e-12)
    tau = a.cc / (a.beta * a.gm1)
    assert voltage[0] == pytest.approx(0.91)
    assert last_exit(time, voltage, 0.9, 0.8e-3, 0, 40e-9) == pytest.approx(tau * math.log(10 / 0.8), rel=0.02)


@pytest.mark.parametrize("tail", [100e-6, 200e-6])
def test_large_step_slews_at_tail_current_over_cc(tail):
    a = small_loop()
    slew = Slew(tail=tail, output=1.0, degeneration=0.0)
    start = HoldStart(sampled=0.5, previous=0.5, track=0.5, final=1.3, c_converter=0.0)
    time, voltage = hold_step(a, slew, quiet_reference(), start, 40e-9, step=2e-12)
    middle = (voltage > 0.7) & (voltage < 0.9)
    rate = np.polyfit(time[middle], voltage[middle], 1)[0]
    assert rate == pytest.approx(tail / a.cc, rel=0.03)


def test_rising_output_is_held_to_the_output_stage_current():
    a = amplifier(cc=1e-12, load=20e-12)
    slew = Slew(tail=400e-6, output=100e-6, degeneration=57.0)
    start = HoldStart(sampled=0.5, previous=0.5, track=0.5, final=1.3, c_converter=0.0)
    time, voltage = hold_step(a, slew, quiet_reference(), start, 40e-9)
    rate = np.max(np.diff(voltage) / np.diff(time))
    assert rate < (100e-6 + 400e-6) / (a.c2 + a.load + a.cc)
    assert rate > 0.5 * 100e-6 / (a.c2 + a.load + a.cc)


def test_charge_sharing_at_the_start_of_hold():
    a = amplifier(c2=1e-12, load=3e-12)
    start = HoldStart(sampled=1.3, previous=0.5, track=0.6, final=1.3, c_converter=1e-12)
    reference = Reference(coupling=0.5e-12, capacitance=8e-12, resistance=1e3)
    v1, vc, vo, vcm, _, _ = initial_state(a, reference, start)
    expected = (1e-12 * 0.6 + 1e-12 * 0.5 + 2e-12 * 1.3) / 4e-12
    assert vo + 1.3 == pytest.approx(expected)
    # X follows the bottom plate down, and the pair pulls vcm down with it
    assert vcm == pytest.approx(0.5 / 8 * a.beta * (expected - 1.3))
    assert vcm < 0
    assert vc - v1 == pytest.approx(1.3 - 0.6)
    with pytest.raises(ValueError):
        initial_state(a, reference, HoldStart(1.3, 0.5, 0.6, 1.3, c_converter=5e-12))


# S1'S KICK IN THE OPEN LOOP


def test_kick_is_read_between_its_fractions():
    kick = Kick(gap=2e-9, x=[0.0, -0.1, -0.3], plate=-0.4)
    assert kick.x_at(0.0) == pytest.approx(0.0)
    assert kick.x_at(0.25) == pytest.approx(-0.05)
    assert kick.x_at(0.75) == pytest.approx(-0.2)
    assert kick.x_at(1.0) == pytest.approx(-0.3)
    assert kick.slope(0.1) == pytest.approx(-0.1 * 2 / 2e-9)
    assert kick.slope(0.9) == pytest.approx(-0.2 * 2 / 2e-9)


@pytest.mark.parametrize("changes", [dict(gap=0.0), dict(gap=-1e-9), dict(x=[0.0]), dict(x=[0.0, math.nan]),
                                     dict(plate=math.inf)])
def test_kick_refuses_a_bad_table(changes):
    values = dict(gap=2e-9, x=[0.0, -0.1], plate=-0.2)
    values.update(changes)
    with pytest.raises(ValueError):
        Kick(**values)


def test_open_loop_without_a_kick_keeps_the_track_state():
    a = amplifier()
    slew = Slew(tail=420e-6, output=840e-6, degeneration=57.0)
    start = HoldStart(sampled=0.9, previous=0.9, track=0.6, final=0.9, c_converter=1e-12)
    state = open_loop(a, slew, quiet_reference(), start, Kick(gap=3e-9, x=[0.0, 0.0], plate=0.0))
    assert state == pytest.approx(track_state(a, start), abs=2e-4)


@pytest.mark.parametrize("move", [-2e-3, 2e-3])
def test_open_loop_integrates_the_move_of_x_on_cc(move):
    # a small step of X held over the gap: the Miller stage ramps at gm1 times the step over Cc
    a = small_loop(cc=2e-12)
    slew = Slew(tail=1.0, output=1.0, degeneration=0.0)
    start = HoldStart(sampled=0.9, previous=0.9, track=0.9, final=0.9, c_converter=0.0)
    gap = 2e-9
    x = np.full(201, move)
    x[0] = 0.0
    state = open_loop(a, slew, quiet_reference(), start, Kick(gap=gap, x=x, plate=0.0), step=1e-12)
    assert state[2] == pytest.approx(-a.gm1 * move * gap / a.cc, rel=0.1)


def test_open_loop_slews_at_the_tail_current():
    a = small_loop(cc=2e-12)
    slew = Slew(tail=100e-6, output=1.0, degeneration=0.0)
    start = HoldStart(sampled=0.9, previous=0.9, track=0.9, final=0.9, c_converter=0.0)
    x = np.full(201, -0.3)
    x[0] = 0.0
    state = open_loop(a, slew, quiet_reference(), start, Kick(gap=2e-9, x=x, plate=0.0), step=1e-12)
    assert state[2] == pytest.approx(100e-6 * 2e-9 / a.cc, rel=0.1)


def test_charge_sharing_takes_the_kicked_bottom_plate():
    a = amplifier(c2=1e-12, load=3e-12)
    start = HoldStart(sampled=1.3, previous=0.5, track=0.6, final=1.3, c_converter=1e-12)
    opened = np.array([-0.05, -0.6, -0.6, -0.01, 1e-6, -2e-3])
    v1, vc, vo, vcm, mirror, tail = initial_state(a, quiet_reference(), start, opened, plate=-0.2)
    expected = (1e-12 * 0.7 + 1e-12 * 0.5 + 2e-12 * 1.1) / 4e-12
    assert vo + 1.3 == pytest.approx(expected)
    assert (v1, vc, vcm, mirror, tail) == pytest.approx((-0.05, -0.6, -0.01, 1e-6, -2e-3))


def write_kick(folder, level, opened=1e-9, closed=4e-9, vdd=1.8, drop=-0.3, extra_rise=False):
    time = np.linspace(0, 6e-9, 601)
    phi1e = np.where(time < opened, vdd, 0.0)
    phi2 = np.where(time < closed, 0.0, vdd)
    if extra_rise:
        phi2 = np.where((time > 0.5e-9) & (time < 0.7e-9), vdd, phi2)
    ramp = np.clip((time - opened) / (closed - opened), 0, 1)
    plate = level + drop * ramp
    x = 0.6 + 0.66 * drop * ramp
    rows = ["time v(xdut.b) v(xdut.x) v(xdut.phi1e) v(xdut.phi2) v(vin) v(vout)"]
    rows += [f"{t:.6e} {b:.6f} {xx:.6f} {p1:.3f} {p2:.3f} {level} 0.6"
             for t, b, xx, p1, p2 in zip(time, plate, x, phi1e, phi2)]
    (folder / f"kick_{level}").write_text("\n".join(rows) + "\n")


def test_kick_is_read_from_its_run(tmp_path):
    for level, drop in zip(bench.LEVELS, (-0.3, -0.35, -0.2)):
        write_kick(tmp_path, level, drop=drop)
    kicks = bench.read_kick(tmp_path, 1.8)
    assert [item.plate for item in kicks] == pytest.approx([-0.3, -0.35, -0.2], abs=3e-3)
    assert [item.gap for item in kicks] == pytest.approx([3e-9] * 3, abs=2e-11)
    assert kicks[1].x[0] == 0.0
    assert kicks[1].x[-1] == pytest.approx(0.66 * -0.35, abs=3e-3)
    assert kicks[1].x[len(kicks[1].x) // 2] == pytest.approx(0.33 * -0.35, abs=3e-3)


def test_kick_run_missing_or_with_a_stray_edge_fails(tmp_path):
    for level in bench.LEVELS[:2]:
        write_kick(tmp_path, level)
    with pytest.raises(ValueError):
        bench.read_kick(tmp_path, 1.8)
    write_kick(tmp_path, bench.LEVELS[2], extra_rise=True)
    with pytest.raises(ValueError):
        bench.read_kick(tmp_path, 1.8)
    write_kick(tmp_path, bench.LEVELS[2], opened=4e-9, closed=2e-9)
    with pytest.raises(ValueError):
        bench.read_kick(tmp_path, 1.8)


def test_reference_from_its_own_ratio():
    reference = Reference(coupling=0.46e-12, capacitance=8.3e-12, resistance=1e3)
    s = 2j * np.pi * 10e6 * reference.resistance
    ratio = s * reference.coupling / (1 + s * reference.capacitance)
    back = Reference.from_ratio(ratio, 10e6, 1e3)
    assert back.coupling == pytest.approx(0.46e-12, rel=1e-9)
    assert back.capacitance == pytest.approx(8.3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        Reference.from_ratio(np.conj(ratio), 10e6, 1e3)
    with pytest.raises(ValueError):
        Reference(coupling=9e-12, capacitance=8e-12, resistance=1e3)


# STATIC TRANSFER AND TRACK


def test_held_value_of_a_linear_amplifier():
    gain, beta, offset = 2000.0, 0.66, 1e-3
    output = np.linspace(0.4, 1.4, 101)
    static = StaticTransfer(output, offset + (output - 0.9) / gain)
    held = static.held(1.3, 0.6, beta)
    # vout = vin + (vout - track) / (gain beta), solved exactly
    expected = (1.3 - 0.6 / (gain * beta)) / (1 - 1 / (gain * beta))
    assert held == pytest.approx(expected, abs=1e-9)
    assert held - 1.3 == pytest.approx(0.7 / (gain * beta), rel=1e-3)


@pytest.mark.parametrize("output, error", [
    ([0.5, 0.9], [0.0, 0.0]),
    ([0.5, 0.9, 0.8], [0.0, 0.0, 0.0]),
    ([0.5, 0.9, math.nan], [0.0, 0.0, 0.0]),
    ([0.5, 0.9, 1.3], [0.0, 0.0]),
])
def test_garbled_static_sweep_fails(output, error):
    with pytest.raises(ValueError):
        StaticTransfer(output, error)


def test_static_transfer_refuses_levels_outside_its_sweep():
    static = StaticTransfer([0.5, 0.9, 1.3], [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        static.at(1.4)


def sine(amplitude=0.4, middle=0.9, signal_bin=BIN):
    frequency = signal_bin * RATE / RECORD

    def signal(t):
        return middle + amplitude * np.sin(2 * np.pi * frequency * t)
    return signal, frequency


def flat_switch(resistance=20.0, input=1e-12, plate=4e-12, levels=(0.4, 1.4)):
    return Switch(levels, [resistance] * 2, [input] * 2, [plate] * 2)


def harmonic_db(relative):
    return -20 * np.log10(relative)


def test_flat_switch_tracks_as_a_two_node_ladder():
    signal, frequency = sine()
    times = np.arange(64) / RATE
    tracked = track(flat_switch(), 100.0, signal, times)
    s = 2j * np.pi * frequency
    response = 1 / (1 + s * (100.0 * 5e-12 + 20.0 * 4e-12) + s ** 2 * 100.0 * 20.0 * 1e-12 * 4e-12)
    expected = 0.9 + 0.4 * np.abs(response) * np.sin(2 * np.pi * frequency * times + np.angle(response))
    assert tracked == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("slope", [20.0, -20.0])
def test_switch_slope_makes_the_expected_second_harmonic(slope):
    # R = R0 + k (v - mid) gives a second harmonic of k A w Cb / 2 of the signal
    signal, frequency = sine()
    switch = Switch([0.4, 1.4], [50.0 - 0.5 * slope, 50.0 + 0.5 * slope], [1e-12] * 2, [4e-12] * 2)
    tracked = track(switch, 100.0, signal, np.arange(RECORD) / RATE)
    expected = harmonic_db(abs(slope) * 0.4 * 2 * np.pi * frequency * 4e-12 / 2)
    assert sfdr_db(tracked, BIN) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("slope", [1e-12, -1e-12])
def test_input_capacitance_slope_makes_the_expected_second_harmonic(slope):
    # C = C0 + k (v - mid) on vin draws k A^2 w / 2 at twice the signal through the source
    signal, frequency = sine()
    switch = Switch([0.4, 1.4], [20.0] * 2, [1e-12 - 0.5 * slope, 1e-12 + 0.5 * slope], [4e-12] * 2)
    tracked = track(switch, 100.0, signal, np.arange(RECORD) / RATE)
    expected = harmonic_db(100.0 * abs(slope) * 0.4 * 2 * np.pi * frequency / 2)
    assert sfdr_db(tracked, BIN) == pytest.approx(expected, abs=0.3)


def test_plate_capacitance_slope_acts_through_source_and_switch():
    signal, frequency = sine()
    switch = Switch([0.4, 1.4], [20.0] * 2, [1e-12] * 2, [3e-12, 5e-12])
    tracked = track(switch, 100.0, signal, np.arange(RECORD) / RATE)
    expected = harmonic_db(120.0 * 2e-12 * 0.4 * 2 * np.pi * frequency / 2)
    assert sfdr_db(tracked, BIN) == pytest.approx(expected, abs=0.3)


def test_capacitance_and_resistance_slopes_cancel_or_add_by_sign():
    # the delay is Rs C(v) + R(v) Cb; a rising C is cancelled by R falling at Rs k / Cb
    signal, frequency = sine()
    times = np.arange(RECORD) / RATE
    capacitance = [0.5e-12, 1.5e-12]
    alone = sfdr_db(track(Switch([0.4, 1.4], [50.0] * 2, capacitance, [4e-12] * 2), 100.0, signal, times), BIN)
    falling = Switch([0.4, 1.4], [62.5, 37.5], capacitance, [4e-12] * 2)
    rising = Switch([0.4, 1.4], [37.5, 62.5], capacitance, [4e-12] * 2)
    assert sfdr_db(track(falling, 100.0, signal, times), BIN) > alone + 20
    assert sfdr_db(track(rising, 100.0, signal, times), BIN) == pytest.approx(alone - 6.02, abs=0.3)


@pytest.mark.parametrize("level, resistance, input, plate", [
    ([0.5, 1.3], [10.0, 10.0], [1e-12], [4e-12, 4e-12]),
    ([0.5, 1.3], [10.0, 10.0], [1e-12, 0.0], [4e-12, 4e-12]),
    ([0.5, 1.3], [10.0, 10.0], [1e-12, 1e-12], [4e-12, -4e-12]),
    ([0.5, 1.3], [10.0, float("nan")], [1e-12, 1e-12], [4e-12, 4e-12]),
    ([1.3, 0.5], [10.0, 10.0], [1e-12, 1e-12], [4e-12, 4e-12]),
    ([0.5], [10.0], [1e-12], [4e-12]),
])
def test_garbled_switch_sweep_fails(level, resistance, input, plate):
    with pytest.raises(ValueError):
        Switch(level, resistance, input, plate)


def test_switch_without_capacitance_fails():
    with pytest.raises(TypeError):
        Switch([0.5, 1.3], [10.0, 10.0])


def test_track_refuses_a_source_of_zero():
    signal, _ = sine()
    with pytest.raises(ValueError):
        track(flat_switch(), 0.0, signal, np.arange(8) / RATE)


def write_switch_sweep(folder, levels, resistance, input, plate, swept=None):
    swept = levels if swept is None else swept
    rows = ["v(level) v(level) resistance"] + [f"{v} {v} {r}" for v, r in zip(levels, resistance)]
    (folder / "switch.txt").write_text("\n".join(rows) + "\n")
    rows = ["frequency swept input plate"] + [f"1e6 {v} {a} {b}" for v, a, b in zip(swept, input, plate)]
    (folder / "capacitance.txt").write_text("\n".join(rows) + "\n")


def test_switch_sweep_is_read_with_the_wires(tmp_path):
    write_switch_sweep(tmp_path, [0.5, 0.9, 1.3], [30.0, 20.0, 25.0], [1e-12, 1.5e-12, 2e-12], [5e-12, 6e-12, 7e-12])
    switch = bench.read_switch(tmp_path)
    wires = bench.subcircuit(deck.WIRES.read_text(), "censettle_wires")
    assert switch.resistance == pytest.approx([30.0, 20.0, 25.0])
    assert switch.change == pytest.approx(10.0)
    assert switch.input == pytest.approx(np.array([1e-12, 1.5e-12, 2e-12]) + bench.wire_capacitance(wires, "vin"))
    assert switch.plate == pytest.approx(np.array([5e-12, 6e-12, 7e-12]) + bench.wire_capacitance(wires, "b"))
    assert bench.wire_capacitance(wires, "vin") > 0 and bench.wire_capacitance(wires, "b") > 0


def test_switch_sweep_at_other_levels_fails(tmp_path):
    write_switch_sweep(tmp_path, [0.5, 0.9, 1.3], [30.0] * 3, [1e-12] * 3, [5e-12] * 3, swept=[0.5, 0.8, 1.3])
    with pytest.raises(ValueError):
        bench.read_switch(tmp_path)


def test_switch_sweep_without_capacitance_fails(tmp_path):
    write_switch_sweep(tmp_path, [0.5, 0.9, 1.3], [30.0] * 3, [1e-12] * 3, [5e-12] * 3)
    (tmp_path / "capacitance.txt").unlink()
    with pytest.raises(ValueError):
        bench.read_switch(tmp_path)
    (tmp_path / "capacitance.txt").write_text("frequency swept input\n1e6 0.5 1e-12\n1e6 0.9 1e-12\n1e6 1.3 1e-12\n")
    with pytest.raises(ValueError):
        bench.read_switch(tmp_path)


def test_ktc_noise_level_and_seed():
    first = ktc_samples(27, 4e-12, 20000, seed=1)
    assert np.std(first) == pytest.approx(math.sqrt(Boltzmann * 300.15 / 4e-12), rel=0.02)
    assert np.array_equal(first, ktc_samples(27, 4e-12, 20000, seed=1))
    assert np.std(ktc_samples(27, 16e-12, 20000, seed=1)) == pytest.approx(np.std(first) / 2, rel=1e-9)
    with pytest.raises(ValueError):
        ktc_samples(27, 0.0, 10, seed=1)


# SFDR


def record(*spurs):
    n = np.arange(RECORD)
    samples = 0.9 + 0.4 * np.sin(2 * np.pi * BIN * n / RECORD)
    for spur_bin, level_db in spurs:
        samples = samples + 0.4 * 10 ** (level_db / 20) * np.cos(2 * np.pi * spur_bin * n / RECORD)
    return samples


def test_sfdr_of_a_known_harmonic():
    # the second harmonic of bin 2003 folds to bin 90
    assert sfdr_db(record((90, -60.0)), BIN) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("spurs", [((90, -60.0), (1913, -70.0)), ((90, -70.0), (1913, -60.0))])
def test_sfdr_takes_the_largest_spur_in_either_order(spurs):
    assert sfdr_db(record(*spurs), BIN) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_leaves_out_dc_only():
    assert sfdr_db(record((90, -80.0)) + 0.5, BIN) == pytest.approx(80.0, abs=1e-6)
    # a spur next to the fundamental still counts
    assert sfdr_db(record((BIN + 1, -50.0)), BIN) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("samples, signal_bin", [
    (None, BIN), (np.ones((64, 64)), BIN), (np.array([1.0, math.nan] * 2048), BIN), (np.ones(4), 1),
    (record(), 0), (record(), RECORD // 2), (record(), 2003.0), (record(), True),
])
def test_sfdr_refuses_garbled_input(samples, signal_bin):
    with pytest.raises(ValueError):
        sfdr_db(samples, signal_bin)


# SETTLING AGREEMENT


def test_settle_error_is_the_worse_step():
    assert settle_error_pct({"up": 33.0, "down": 25.5}, {"up": 30.0, "down": 30.0}) == pytest.approx(15.0)
    assert settle_error_pct({"up": 25.5, "down": 33.0}, {"up": 30.0, "down": 30.0}) == pytest.approx(15.0)
    assert settle_error_pct({"up": 27.0}, {"up": 30.0}) == pytest.approx(10.0)


def test_settle_error_of_a_step_that_never_settles_is_infinite():
    assert math.isinf(settle_error_pct({"up": math.inf}, {"up": 30.0}))
    assert math.isinf(settle_error_pct({"up": 30.0}, {"up": math.inf}))


@pytest.mark.parametrize("model, transistor", [
    ({}, {"up": 30.0}), ({"up": 30.0}, {}), ({"up": 30.0}, {"down": 30.0}),
    ({"up": math.nan}, {"up": 30.0}), ({"up": 30.0}, {"up": 0.0}), ({"up": "30"}, {"up": 30.0}),
    ({"up": -1.0}, {"up": 30.0}), (None, {"up": 30.0}),
])
def test_settle_error_refuses_garbled_times(model, transistor):
    with pytest.raises(ValueError):
        settle_error_pct(model, transistor)


# BENCH


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("6f", 6e-15), ("10meg", 1e7), ("4.79943e-14", 4.79943e-14),
                                         ("33.0f", 33e-15), ("0.2", 0.2)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k1", "1,5p", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        bench.spice_number(text)


NETLIST = """* cells
.subckt ota vinp vinn vout n1 vbp vdd vss
Xcap_0 vout vss sky130_fd_pr__cap_mim_m3_1 l=24.7 w=24.7
xcl1 vout vss sky130_fd_pr__cap_mim_m3_1 w=24.7
+ l=24.7
Cw0 n1 vout 2e-14
Cw1 d2 n1 5e-14
Cw2 d2 tail 9e-14
.ends ota
.subckt sampler vin b x vout phi1 phi1b phi1e phi1eb phi2 phi2b vdd vss
xcs0 x b sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs1 b x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xother x vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sampler
"""


def test_netlist_reading():
    ota = bench.subcircuit(NETLIST, "ota")
    assert bench.mim_instances(ota, ("vout", "vss")) == ["l=24.7 w=24.7", "w=24.7 l=24.7"]
    assert bench.wire_capacitance(ota, "n1") == pytest.approx(7e-14)
    assert bench.wire_capacitance(ota, "tail") == pytest.approx(9e-14)
    assert len(bench.mim_instances(bench.subcircuit(NETLIST, "sampler"), ("x", "b"))) == 2
    with pytest.raises(ValueError):
        bench.subcircuit(NETLIST, "rtrim")


def test_fixture_sources():
    assert bench.fixture_resistor("rvcm") == pytest.approx(1e3)
    assert bench.fixture_resistor("rinput") == pytest.approx(100.0)
    with pytest.raises(ValueError):
        bench.fixture_resistor("rnothing")


def test_hold_deck_breaks_the_loop_and_probes_cc(tmp_path):
    top = bench.hold_top()
    assert "rhold_level x vout 1e9" not in top
    assert "vcc_probe nz nz_probe dc 0" in top
    assert "xccomp nz_probe amp ccomp" in top
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = bench.hold_deck(tmp_path / "header.spice", netlist, tmp_path / "top.sp")
    assert "$PROBES" not in text and "$OPERATING_POINT" not in text and "$ROOT" not in text
    assert "xcopy_xm6 copy_vout copy_n1 copy_s6 0 sky130_fd_pr__nfet_01v8" in text
    assert text.count("xmim_own") == 2 and text.count("xmim_sampling") == 2
    assert "xmim_converter0 mim_converter 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36" in text


def test_hold_deck_without_sampling_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("xcs0 x b", "xcs0 x vss").replace("xcs1 b x", "xcs1 b vss"))
    with pytest.raises(ValueError):
        bench.hold_deck(tmp_path / "header.spice", netlist, tmp_path / "top.sp")


def operating_point(**changes):
    values = {
        "n1_v": 0.75, "nz_v": 0.75, "amp_v": 0.9, "x_v": 0.601, "vcm_v": 0.6, "s3_v": 0.149, "s4_v": 0.149,
        "s6_v": 0.0456, "dc_gain": 3200.0, "beta": 0.658, "load_f": 4.37e-12, "rz_ohm": 642.0, "cc_f": 7.97e-12,
        "vcm_x_re": 0.0118, "vcm_x_im": 0.0227, "mim_own_f": 4.94e-12, "mim_sampling_f": 4e-12,
        "mim_converter_f": 1.01e-12,
    }
    # gm, gmbs, gds, cgg, cdd, capbd, css, capbs, id
    for device, figures in {
        "m1": (3.19e-3, 5.9e-4, 9.4e-5, 2.05e-12, 4.5e-16, 2.7e-13, 1.6e-12, 2.7e-13, 1.98e-4),
        "m2": (3.18e-3, 5.9e-4, 9.2e-5, 2.05e-12, 3.7e-16, 2.7e-13, 1.6e-12, 2.7e-13, 1.98e-4),
        "m3": (3.47e-3, 5.8e-4, 3.6e-5, 9.5e-13, 1.1e-15, 4.7e-14, 7.0e-13, 5.0e-14, 1.98e-4),
        "m4": (3.47e-3, 5.8e-4, 3.6e-5, 9.5e-13, 1.1e-15, 4.7e-14, 7.0e-13, 5.0e-14, 1.98e-4),
        "m5": (4.5e-3, 1.1e-3, 4.0e-5, 1.5e-12, 2.0e-13, 1.0e-13, 1.2e-12, 1.0e-13, -3.96e-4),
        "m6": (1.196e-2, 2.67e-3, 6.8e-5, 1.58e-12, 5.1e-16, 1.07e-13, 1.2e-12, 1.1e-13, 8.0e-4),
        "m7": (8.8e-3, 2.3e-3, 2.56e-5, 4.5e-12, 1.2e-15, 2.1e-13, 3.4e-12, 2.2e-13, -8.0e-4),
    }.items():
        values.update({f"{device}_{name}": value for name, value in zip(bench.DEVICE_FIGURES, figures)})
    values.update(changes)
    return values


def test_point_from_an_operating_point():
    values = operating_point()
    point = bench.point(values, {"n1": 0.3e-12, "out": 0.1e-12})
    a = point.amplifier
    assert a.dc_gain == pytest.approx(3200.0)
    assert a.gm1 == pytest.approx(3.185e-3)
    assert a.gm2 == pytest.approx(1.196e-2 / (1 + (1.196e-2 + 2.67e-3 + 6.8e-5) * 0.0456 / 8e-4))
    assert a.c1 == pytest.approx(1.58e-12 + 4.5e-16 + 2.7e-13 + 1.1e-15 + 4.7e-14 + 0.3e-12)
    assert a.c2 == pytest.approx(5.1e-16 + 1.07e-13 + 1.2e-15 + 2.1e-13 + 4.94e-12 + 0.1e-12)
    assert point.slew.tail == pytest.approx(3.96e-4)
    assert point.slew.output == pytest.approx(8e-4)
    assert point.slew.degeneration == pytest.approx(57.0)
    assert point.reference.resistance == pytest.approx(1e3)
    # the mirror's diode node over M3's degenerated gm, and the tail's node over the pair's gm
    gm3 = 3.47e-3 / (1 + (3.47e-3 + 5.8e-4 + 3.6e-5) * 0.149 / 1.98e-4)
    assert a.mirror_lag == pytest.approx((9.5e-13 * 2 + 3.7e-16 + 2.7e-13 + 4.7e-14) / gm3)
    assert a.mirror_lead == pytest.approx(a.mirror_lag / 2)
    assert a.tail == pytest.approx((2 * 1.6e-12 + 2 * 2.7e-13 + 2.0e-13 + 1.0e-13) / 6.37e-3)
    assert point.slew.mirror_degeneration == pytest.approx(3.47e-3 * 0.149 / 1.98e-4)
    # the devices' own output resistance lands near the one the gain gives
    assert point.figures["r1_devices"] == pytest.approx(a.r1, rel=0.1)


@pytest.mark.parametrize("name", ["m1_gm", "dc_gain", "cc_f", "load_f"])
def test_point_refuses_a_figure_that_is_not_positive(name):
    with pytest.raises(ValueError):
        bench.point(operating_point(**{name: -1.0}), {"n1": 0.0, "out": 0.0})


def test_the_fixture_is_where_the_bench_reads_it():
    assert deck.FIXTURE.is_file()
    assert bench.HOLD_DECK.is_file() and bench.SWITCH_DECK.is_file()


def corner(switch):
    points = [bench.point(operating_point(amp_v=level), {"n1": 0.3e-12, "out": 0.1e-12}) for level in (0.5, 0.9, 1.3)]
    output = np.linspace(0.4, 1.4, 101)
    static = StaticTransfer(output, 1e-3 + (output - 0.9) / 3200.0)
    return bench.Corner(points, static, switch, 27)


def test_corner_record_is_limited_by_the_switch():
    flat = corner(Switch([0.5, 1.3], [10.0, 10.0], [1e-12] * 2, [5e-12] * 2))
    sloped = corner(Switch([0.5, 1.3], [5.0, 25.0], [1e-12] * 2, [5e-12] * 2))
    loaded = corner(Switch([0.5, 1.3], [10.0, 10.0], [0.5e-12, 1.5e-12], [5e-12] * 2))
    flat_sfdr = sfdr_db(flat.record(46e-9, settle=False), BIN)
    assert flat_sfdr > 85
    omega = 2 * np.pi * BIN * RATE / RECORD
    # 25 ohm/V into the 5 pF plate, and 1.25 pF/V on vin through the 100 ohm source
    assert sfdr_db(sloped.record(46e-9, settle=False), BIN) == pytest.approx(
        harmonic_db(25.0 * 0.4 * omega * 5e-12 / 2), abs=0.5)
    assert sfdr_db(loaded.record(46e-9, settle=False), BIN) == pytest.approx(
        harmonic_db(100.0 * 1.25e-12 * 0.4 * omega / 2), abs=0.5)


def test_corner_step_lands_on_the_static_transfer():
    model = corner(Switch([0.5, 1.3], [10.0, 10.0], [1e-12] * 2, [5e-12] * 2))
    time, voltage, final = model.step(1.3, 0.5, 46e-9)
    assert final == pytest.approx(1.3 + 0.7 / (3200.0 * model.beta), rel=1e-4, abs=1e-5)
    assert abs(voltage[-1] - final) < 0.8e-3
    assert voltage[0] < 1.0


# INPUT PAIR AND MIRROR


def test_pair_device_is_smooth_at_its_quiescent_point_and_turns_off():
    from censettle.model import pair_device
    slew = Slew(tail=400e-6, output=800e-6)
    gm1 = 3e-3
    assert pair_device(0.0, slew, gm1) == pytest.approx(200e-6)
    for side in (-1, 1):
        slope = (pair_device(side * 1e-6, slew, gm1) - pair_device(0.0, slew, gm1)) / (side * 1e-6)
        assert slope == pytest.approx(gm1, rel=1e-3)
    assert pair_device(-0.5, slew, gm1) == pytest.approx(200e-6 * math.exp(-0.5 * gm1 / 200e-6))
    assert pair_device(0.1, slew, gm1) == pytest.approx(200e-6 + 3e-4)


def settle_first_stage(a, slew, error, duration=40e-9, state=None):
    """The mirror and the tail node after duration at a held error, and the mirror's track."""
    from censettle.model import first_stage

    def derivative(_, state):
        _, rate_mirror, rate_tail = first_stage(a, slew, state, error)
        return np.array([0, 0, 0, 0, rate_mirror, rate_tail])

    return rk4(derivative, np.zeros(6) if state is None else state, duration, 5e-12)


@pytest.mark.parametrize("error", [-0.4, 0.4])
def test_a_large_error_leaves_one_side_with_the_tail(error):
    from censettle.model import first_stage
    a = amplifier(**MIRRORED)
    slew = Slew(tail=400e-6, output=800e-6, mirror_degeneration=2.6)
    _, history = settle_first_stage(a, slew, error)
    into_n1, _, _ = first_stage(a, slew, history[-1], error)
    # n1 gets the whole tail, its sign with the error's
    assert into_n1 == pytest.approx(np.sign(error) * 400e-6, rel=0.02)


def test_the_mirror_cuts_off_slower_than_it_turns_on():
    a = amplifier(**MIRRORED)
    slew = Slew(tail=400e-6, output=800e-6, mirror_degeneration=2.6)
    time, on = settle_first_stage(a, slew, -0.4)
    _, off = settle_first_stage(a, slew, 0.4)
    # M2 carries the tail with X low and nothing with X high; the mirror copies it
    assert on[-1, 4] == pytest.approx(200e-6, rel=0.02)
    assert off[:, 4].min() > -200e-6
    assert off[-1, 4] < -0.8 * 200e-6
    rise = time[np.argmax(on[:, 4] > 0.8 * 200e-6)]
    fall = time[np.argmax(off[:, 4] < -0.8 * 200e-6)]
    assert fall > 1.5 * rise
