import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from censettle.measure import (average_power, endpoint_inl, extrema, falling_edges, integrate_density,
                               ktc_noise, last_exit, phase_margin, rising_edges, rss, sample_at,
                               tian_loop_gain)

CASES = Path(__file__).parent / "cases"

GARBLED_WAVEFORMS = [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], ["a", "b", "c"]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [2.0, 3.0]]),
]


def damped_step(t, sigma, omega, direction=1.0):
    """Unit step of a second-order response, rising (direction 1) or falling (-1)."""
    return direction * (1 - np.exp(-sigma * t) * np.cos(omega * t))


# EDGES AND SAMPLES


def test_edges_of_a_triangle():
    t = np.linspace(0, 1, 11)
    v = np.minimum(2 * t, 2 * (1 - t))
    assert rising_edges(t, v, 0.5) == pytest.approx([0.25])
    assert falling_edges(t, v, 0.5) == pytest.approx([0.75])


def test_edges_of_a_clock():
    t = np.linspace(0, 100e-9, 1001)
    clock = np.clip(np.cos(2 * np.pi * t / 20e-9) * 10, -0.9, 0.9) + 0.9
    rising = rising_edges(t, clock, 0.9)
    falling = falling_edges(t, clock, 0.9)
    assert rising == pytest.approx([15e-9, 35e-9, 55e-9, 75e-9, 95e-9], abs=1e-12)
    assert falling == pytest.approx([5e-9, 25e-9, 45e-9, 65e-9, 85e-9], abs=1e-12)


def test_no_edge_gives_an_empty_array():
    t = np.linspace(0, 1, 5)
    assert rising_edges(t, np.zeros(5), 0.5).size == 0
    assert falling_edges(t, np.ones(5), 0.5).size == 0


def test_sample_at_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([1.0, 4.0, 0.0])
    assert sample_at(t, v, 0.5) == pytest.approx(2.5)
    assert sample_at(t, v, [2.0, 3.0]) == pytest.approx([2.0, 0.0])
    with pytest.raises(ValueError):
        sample_at(t, v, 3.5)
    with pytest.raises(ValueError):
        sample_at(t, v, [-0.1, 1.0])
    with pytest.raises(ValueError):
        sample_at(t, v, None)


@pytest.mark.parametrize("t, v", GARBLED_WAVEFORMS)
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        rising_edges(t, v, 0.5)
    with pytest.raises(ValueError):
        falling_edges(t, v, 0.5)
    with pytest.raises(ValueError):
        sample_at(t, v, 0.5)
    with pytest.raises(ValueError):
        last_exit(t, v, 1.0, 0.1, 0.0, 1.0)
    with pytest.raises(ValueError):
        extrema(t, v, 1.0, 0.0, 1.0)


def test_threshold_must_be_a_number():
    t = np.linspace(0, 1, 5)
    for threshold in (None, np.nan, "0.5", 1j):
        with pytest.raises(ValueError):
            rising_edges(t, t, threshold)


# SETTLING


def test_last_exit_of_a_piecewise_waveform():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.5, 1.05, 1.0]
    assert last_exit(t, v, 1.0, 0.1, 0.0, 4.0) == pytest.approx(2 + 0.4 / 0.55)
    # The same exit, from above
    v_above = [2.0, 0.0, 1.5, 0.95, 1.0]
    assert last_exit(t, v_above, 1.0, 0.1, 0.0, 4.0) == pytest.approx(2 + 0.4 / 0.55)


def test_last_exit_of_an_exponential_both_ways():
    tau = 5e-9
    t = np.linspace(0, 60e-9, 60001)
    expected = tau * math.log(1000)
    assert last_exit(t, 1 - np.exp(-t / tau), 1.0, 1e-3, 0.0, 50e-9) == pytest.approx(expected, rel=1e-4)
    assert last_exit(t, np.exp(-t / tau), 0.0, 1e-3, 0.0, 50e-9) == pytest.approx(expected, rel=1e-4)


def test_last_exit_counts_from_t_start():
    tau = 5e-9
    t = np.linspace(0, 60e-9, 60001)
    delayed = np.where(t < 4e-9, 0.0, 1 - np.exp(-(t - 4e-9) / tau))
    assert last_exit(t, delayed, 1.0, 1e-3, 4e-9, 50e-9) == pytest.approx(tau * math.log(1000), rel=1e-4)


def test_last_exit_of_ringing_reads_the_last_peak():
    sigma, omega = 1 / 4e-9, 2 * np.pi * 100e6
    t = np.linspace(0, 80e-9, 80001)
    v = damped_step(t, sigma, omega)
    settling = last_exit(t, v, 1.0, 1e-3, 0.0, 70e-9)
    later = t > settling
    assert np.all(np.abs(v[later] - 1) <= 1e-3 + 1e-12)
    # The envelope reaches the band at 4 ns * ln(1000), so the last exit is within a half period of it
    assert 4e-9 * math.log(1000) - 5e-9 <= settling <= 4e-9 * math.log(1000)


def test_never_settled_is_infinite_and_always_inside_is_zero():
    t = np.linspace(0, 10, 101)
    assert last_exit(t, 1 - np.exp(-t), 1.0, 1e-3, 0.0, 5.0) == math.inf
    assert last_exit(t, 1 + 1e-4 * np.sin(t), 1.0, 1e-3, 0.0, 10.0) == 0.0


def test_last_exit_window_outside_the_waveform_raises():
    t = np.linspace(0, 10, 101)
    v = 1 - np.exp(-t)
    with pytest.raises(ValueError):
        last_exit(t, v, 1.0, 1e-3, 0.0, 10.5)
    with pytest.raises(ValueError):
        last_exit(t, v, 1.0, 1e-3, -0.5, 10.0)
    with pytest.raises(ValueError):
        last_exit(t, v, 1.0, 1e-3, 5.0, 5.0)
    for band in (0.0, -1e-3, np.nan, None):
        with pytest.raises(ValueError):
            last_exit(t, v, 1.0, band, 0.0, 10.0)
    with pytest.raises(ValueError):
        last_exit(t, v, np.nan, 1e-3, 0.0, 10.0)


# EXTREMA


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_extrema_of_a_damped_step_in_both_orders(direction):
    sigma, omega = 1 / 10e-9, 2 * np.pi * 50e6
    t = np.linspace(0, 60e-9, 60001)
    v = damped_step(t, sigma, omega, direction)
    phase = math.atan(sigma / omega)
    first = (math.pi - phase) / omega
    second = first + math.pi / omega
    size = math.cos(phase)
    expected = [(first, direction * size * math.exp(-sigma * first)),
                (second, -direction * size * math.exp(-sigma * second))]
    for band in (None, 1e-3):
        found = extrema(t, v, direction, 0.0, 60e-9, band=band)
        assert len(found) == 2
        for (time, offset), (time_expected, offset_expected) in zip(found, expected):
            assert time == pytest.approx(time_expected, abs=2e-12)
            assert offset == pytest.approx(offset_expected, rel=1e-5)


def test_extrema_count_limits_the_list():
    t = np.linspace(0, 60e-9, 6001)
    v = damped_step(t, 1 / 10e-9, 2 * np.pi * 50e6)
    assert len(extrema(t, v, 1.0, 0.0, 60e-9, count=1)) == 1
    assert len(extrema(t, v, 1.0, 0.0, 60e-9, count=5)) == 5


def test_monotonic_response_has_no_extrema():
    t = np.linspace(0, 60e-9, 6001)
    assert extrema(t, 1 - np.exp(-t / 5e-9), 1.0, 0.0, 60e-9) == []
    assert extrema(t, np.exp(-t / 5e-9), 0.0, 0.0, 60e-9, band=1e-3) == []


def test_single_overshoot_gives_one_extremum():
    t = np.linspace(0, 80e-9, 8001)
    v = 1 - np.exp(-t / 2e-9) + 0.01 * (t / 10e-9) * np.exp(-t / 10e-9)
    found = extrema(t, v, 1.0, 0.0, 80e-9, band=1e-3)
    assert len(found) == 1
    assert found[0][1] > 0


def test_noise_below_the_prominence_is_ignored():
    rng = np.random.default_rng(7)
    t = np.linspace(0, 60e-9, 6001)
    v = 1 - np.exp(-t / 5e-9) + rng.uniform(-20e-6, 20e-6, t.size)
    assert extrema(t, v, 1.0, 0.0, 60e-9, prominence=1e-4, band=1e-3) == []
    assert len(extrema(t, v, 1.0, 0.0, 60e-9, prominence=1e-6, band=1e-3)) == 2


def test_plateau_reports_its_first_sample():
    t = np.arange(8.0)
    v = np.array([0.0, 0.5, 1.2, 1.2, 1.2, 0.9, 1.0, 1.0])
    assert extrema(t, v, 1.0, 0.0, 7.0, prominence=0.05) == [(2.0, pytest.approx(0.2)), (5.0, pytest.approx(-0.1))]


def test_extrema_rejects_bad_arguments():
    t = np.linspace(0, 1, 11)
    for kwargs in ({"count": 0}, {"count": 1.5}, {"prominence": 0.0}, {"prominence": None},
                   {"band": -1.0}, {"t_end": 2.0}, {"t_start": -1.0}):
        arguments = {"t_start": 0.0, "t_end": 1.0, **kwargs}
        with pytest.raises(ValueError):
            extrema(t, t, 1.0, **arguments)


# STATIC LINEARITY


def test_endpoint_inl_of_a_bow():
    levels = np.linspace(0.5, 1.3, 17)
    for bow in (1e-3, -1e-3):
        held = 0.02 + 0.998 * levels + bow * (levels - 0.5) * (levels - 1.3)
        assert endpoint_inl(levels, held) == pytest.approx(0.16e-3, rel=1e-9)


def test_endpoint_inl_picks_the_worst_in_both_orders():
    levels = np.linspace(0.5, 1.3, 17)
    for small, large in ((4, 12), (12, 4)):
        held = levels.copy()
        held[small] += 0.3e-3
        held[large] -= 0.5e-3
        assert endpoint_inl(levels, held) == pytest.approx(0.5e-3)


def test_endpoint_inl_rejects_bad_input():
    for levels, held in (([0.5, 1.3], [0.5, 1.3]), ([0.5, 1.3, 0.9], [0.5, 1.3, 0.9]),
                         ([0.5, 0.9, 1.3], [0.5, np.nan, 1.3]), ([0.5, 0.9, 1.3], [0.5, 0.9]),
                         (None, [0.5, 0.9, 1.3]), ([], [])):
        with pytest.raises(ValueError):
            endpoint_inl(levels, held)


# NOISE


def test_white_noise_integrates_exactly():
    f = np.linspace(0, 1e6, 11)
    assert integrate_density(f, np.full(f.size, 10e-9), 0.0, 1e6) == pytest.approx(10e-6)
    assert integrate_density(f, np.full(f.size, 10e-9), 0.25e6, 0.5e6) == pytest.approx(5e-6)


def test_single_pole_noise_on_a_log_grid():
    f = np.logspace(3, 10, 7 * 100 + 1)
    corner = 10e6
    density = 20e-9 / np.sqrt(1 + (f / corner) ** 2)
    expected = 20e-9 * math.sqrt(corner * (math.atan(1e10 / corner) - math.atan(1e3 / corner)))
    assert integrate_density(f, density, 1e3, 1e10) == pytest.approx(expected, rel=1e-3)


def test_noise_integral_rejects_bad_input():
    f = np.logspace(3, 10, 71)
    density = np.full(f.size, 1e-9)
    with pytest.raises(ValueError):
        integrate_density(f, density, 1e2, 1e10)
    with pytest.raises(ValueError):
        integrate_density(f, density, 1e3, 2e10)
    with pytest.raises(ValueError):
        integrate_density(f, density, 1e6, 1e5)
    with pytest.raises(ValueError):
        integrate_density(f[::-1], density, 1e3, 1e10)
    with pytest.raises(ValueError):
        integrate_density(f, -density, 1e3, 1e10)
    with pytest.raises(ValueError):
        integrate_density(f, np.where(f > 1e6, np.nan, density), 1e3, 1e10)
    with pytest.raises(ValueError):
        integrate_density(f, density[:-1], 1e3, 1e10)


def test_rss_and_ktc():
    assert rss(3.0, 4.0) == pytest.approx(5.0)
    assert rss(55e-6, 90e-6) == pytest.approx(math.hypot(55e-6, 90e-6))
    assert ktc_noise(300.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    assert ktc_noise(300.0, 4e-12) == pytest.approx(ktc_noise(300.0, 1e-12) / 2)
    for terms in ((), (1.0, -1.0), (1.0, np.nan), (None,)):
        with pytest.raises(ValueError):
            rss(*terms)
    for temperature, capacitance in ((0.0, 1e-12), (300.0, 0.0), (-1.0, 1e-12), (300.0, None)):
        with pytest.raises(ValueError):
            ktc_noise(temperature, capacitance)


# POWER


def test_average_power_of_a_pulsed_supply():
    t = np.linspace(0, 200e-9, 2001)
    current = np.where((t % 100e-9) < 50e-9, -2e-3, 0.0)
    assert average_power(t, current, 1.8, 0.0, 200e-9) == pytest.approx(1.8e-3, rel=2e-3)
    assert average_power(t, -current, 1.8, 0.0, 200e-9) == pytest.approx(1.8e-3, rel=2e-3)
    assert average_power(t, current, 1.8, 0.0, 40e-9) == pytest.approx(3.6e-3)
    assert average_power(t, current, np.full(t.size, 0.9), 0.0, 40e-9) == pytest.approx(1.8e-3)


def test_average_power_rejects_bad_input():
    t = np.linspace(0, 100e-9, 101)
    current = np.full(t.size, 1e-3)
    with pytest.raises(ValueError):
        average_power(t, current, 1.8, 0.0, 150e-9)
    with pytest.raises(ValueError):
        average_power(t, current, -1.8, 0.0, 100e-9)
    with pytest.raises(ValueError):
        average_power(t, current, np.ones(5), 0.0, 100e-9)
    with pytest.raises(ValueError):
        average_power(t, np.where(t > 5e-8, np.nan, current), 1.8, 0.0, 100e-9)


# LOOP GAIN


def two_pole(f, gain, first_pole, second_pole):
    s = 1j * f
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_with_margin(margin, gain=1000.0, unity=10e6):
    """Poles that put |T| = 1 at unity with the given phase margin, the second pole above unity."""
    def phase_error(b):
        a = math.sqrt(gain**2 / (1 + b**2) - 1)
        return math.degrees(math.atan(a) + math.atan(b)) - (180 - margin)
    b = brentq(phase_error, 1e-6, math.sqrt(gain - 1))
    a = math.sqrt(gain**2 / (1 + b**2) - 1)
    return unity / a, unity / b


@pytest.mark.parametrize("margin", [45.0, 76.0])
def test_phase_margin_of_a_two_pole_loop(margin):
    first, second = two_pole_with_margin(margin)
    f = np.logspace(0, 10, 1001)
    unity, found = phase_margin(f, two_pole(f, 1000.0, first, second))
    assert unity == pytest.approx(10e6, rel=2e-3)
    assert found == pytest.approx(margin, abs=0.1)


def test_phase_margin_picks_the_worst_crossing_in_both_orders():
    f = np.logspace(0, 9, 901)
    log_f = np.log10(f)
    log_magnitude = np.interp(log_f, [0, 6, 7, 7.5, 8.2, 9], [3, 0, -0.5, 0.5, -1, -2])
    early = np.interp(log_f, [0, 6, 7, 9], [0, -120, -150, -150])
    late = np.interp(log_f, [0, 6, 7, 9], [0, -150, -120, -120])
    for phase, worst_f in ((early, 10**7.25), (late, 1e6)):
        loop_gain = 10**log_magnitude * np.exp(1j * np.radians(phase))
        unity, margin = phase_margin(f, loop_gain)
        assert margin == pytest.approx(30.0, abs=1e-6)
        assert unity == pytest.approx(worst_f, rel=1e-6)


def test_phase_margin_rejects_bad_loops():
    f = np.logspace(0, 10, 1001)
    first, second = two_pole_with_margin(60.0)
    loop_gain = two_pole(f, 1000.0, first, second)
    with pytest.raises(ValueError):
        phase_margin(f, -loop_gain)
    with pytest.raises(ValueError):
        phase_margin(f, loop_gain / 2000)
    with pytest.raises(ValueError):
        phase_margin(f[:100], loop_gain[:100])
    with pytest.raises(ValueError):
        phase_margin(f[::-1], loop_gain)
    with pytest.raises(ValueError):
        phase_margin(f, np.where(f > 1e5, np.nan, loop_gain))
    with pytest.raises(ValueError):
        phase_margin(f, loop_gain[:-1])
    with pytest.raises(ValueError):
        phase_margin(None, loop_gain)


def probe_runs(loop_admittance, x_on_driver):
    """(v(x), i(vprobe)) of both Tian runs on a break described by its admittances.

    The driver side a takes i_a = Ya v_a + A v_b and the load side b takes i_b = Yb v_b,
    so the return ratio is A / (Ya + Yb).
    """
    driver, load, forward = loop_admittance
    size = driver.size
    runs = []
    for probe_voltage, probe_current in ((1.0, 0.0), (0.0, 1.0)):
        x, y = (0, 1) if x_on_driver else (1, 0)
        rows = np.zeros((size, 3, 3), complex)
        rhs = np.zeros((size, 3), complex)
        admittance = [[driver, forward], [np.zeros(size), load]]
        for column in range(2):
            rows[:, 0, column] = admittance[x][column]
            rows[:, 1, column] = admittance[y][column]
        rows[:, 0, 2], rows[:, 1, 2] = 1, -1
        rows[:, 2, x], rows[:, 2, y] = 1, -1
        rhs[:, 0], rhs[:, 2] = probe_current, probe_voltage
        solution = np.linalg.solve(rows, rhs[..., None])[..., 0]
        runs.append((solution[:, x], solution[:, 2]))
    return runs


@pytest.mark.parametrize("x_on_driver", [True, False])
def test_tian_loop_gain_of_a_known_break(x_on_driver):
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    driver = 1 / 50e3 + s * 1e-12
    load = 1 / 20e3 + s * 0.3e-12
    forward = 0.05 / (1 + s / (2 * np.pi * 1e5))
    v_run, i_run = probe_runs((driver, load, forward), x_on_driver)
    assert tian_loop_gain(v_run, i_run) == pytest.approx(forward / (driver + load), rel=1e-9)
    # Swapping the runs gives a different, wrong answer
    assert not np.allclose(tian_loop_gain(i_run, v_run), forward / (driver + load), rtol=1e-3)


def test_tian_loop_gain_rejects_bad_runs():
    good = (np.ones(3, complex), np.ones(3, complex))
    for v_run, i_run in ((None, good), (good, (np.ones(3),)), (good, (np.ones(2), np.ones(3))),
                         (good, (np.ones(3), np.array([1, np.nan, 1]))), ((np.ones(0), np.ones(0)), good)):
        with pytest.raises(ValueError):
            tian_loop_gain(v_run, i_run)


def test_tian_probe_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    result = subprocess.run([ngspice, "-b", str(CASES / "tian_two_pole.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "tian.txt")

    # wrdata gives frequency, real and imaginary part for every vector
    f = data[:, 0]
    column = lambda k: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    loop_gain = tian_loop_gain((column(0), column(1)), (column(2), column(3)))

    # Elements of the deck
    s = 2j * np.pi * f
    first = 1e-3 / (1 / 100e3 + s * 10e-12)
    second = 2e-3 / (1 / 10e3 + 1 / 20e3 + s * 0.2e-12)
    expected = first * second * 0.5
    assert loop_gain == pytest.approx(expected, rel=1e-5)

    def magnitude(frequency):
        w = 2 * np.pi * frequency
        return 1e-3 * 2e-3 * 0.5 / abs(1 / 100e3 + 1j * w * 10e-12) / abs(1 / 10e3 + 1 / 20e3 + 1j * w * 0.2e-12)

    unity = brentq(lambda frequency: magnitude(frequency) - 1, 1e6, 1e9)
    margin = 180 - math.degrees(math.atan(2 * np.pi * unity * 10e-12 * 100e3)
                                + math.atan(2 * np.pi * unity * 0.2e-12 / (1 / 10e3 + 1 / 20e3)))
    found_unity, found_margin = phase_margin(f, loop_gain)
    assert found_unity == pytest.approx(unity, rel=5e-3)
    assert found_margin == pytest.approx(margin, abs=0.3)
