import math

import numpy as np
from scipy.constants import Boltzmann

# INPUT CHECKS


def _array(name, values, kinds="iuf"):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers") from error
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} holds {array.dtype}, not numbers")
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _scalar(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(value)
    if array.ndim != 0 or array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a real number")
    number = float(array)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _increasing(name, array):
    if array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _waveform(t, v):
    t = _array("time", t)
    v = _array("waveform", v)
    if t.shape != v.shape:
        raise ValueError(f"time has {t.size} points and the waveform {v.size}")
    _increasing("time", t)
    return t, v


def _window(t, v, t_start, t_end):
    """Samples inside [t_start, t_end], with the two ends interpolated in."""
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    if t_end <= t_start:
        raise ValueError("t_end must come after t_start")
    if t_start < t[0]:
        raise ValueError(f"the waveform starts at {t[0]:g} s, after t_start {t_start:g} s")
    if t_end > t[-1]:
        raise ValueError(f"the waveform ends at {t[-1]:g} s, before t_end {t_end:g} s")
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate([[t_start], t[inside], [t_end]])
    return times, np.interp(times, t, v)


# EDGES AND SAMPLES


def _crossings(t, v, threshold, rising):
    t, v = _waveform(t, v)
    threshold = _scalar("threshold", threshold)
    above = v > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falling_edges(t, v, threshold):
    """Times at which v falls through threshold, linearly interpolated."""
    return _crossings(t, v, threshold, rising=False)


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, linearly interpolated."""
    return _crossings(t, v, threshold, rising=True)


def sample_at(t, v, times):
    """Linear interpolation of v at times, a scalar or an array."""
    t, v = _waveform(t, v)
    scalar = np.ndim(times) == 0
    times = _array("times", np.atleast_1d(times) if times is not None else None)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"a sample time lies outside {t[0]:g} to {t[-1]:g} s")
    values = np.interp(times, t, v)
    return float(values[0]) if scalar else values


# SETTLING


def last_exit(t, v, final, band, t_start, t_end):
    """Settling time from t_start: the last exit of |v - final| from band in [t_start, t_end].

    Returns math.inf when the waveform is outside the band at t_end, and 0.0 when
    it never leaves the band.
    """
    t, v = _waveform(t, v)
    final = _scalar("final", final)
    band = _scalar("band", band, positive=True)
    times, values = _window(t, v, t_start, t_end)
    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        return math.inf
    if not outside.any():
        return 0.0

    # The segment after the last outside sample ends inside, so it crosses exactly one bound.
    k = np.flatnonzero(outside)[-1]
    bound = band if error[k] > 0 else -band
    fraction = (bound - error[k]) / (error[k + 1] - error[k])
    crossing = times[k] + fraction * (times[k + 1] - times[k])
    return float(crossing - times[0])


def extrema(t, v, final, t_start, t_end, count=2, prominence=1e-4, band=None):
    """First count turning points of v in [t_start, t_end] as (time, value - final).

    With band given, the search starts where |v - final| first enters the band
    (the step has arrived), otherwise at t_start. A turning point is accepted only
    once v has moved back from it by at least prominence (volts), so numerical
    noise and ripple smaller than that are ignored. A plateau reports its first
    sample, and a turning point still open at t_end is not reported. A monotonic
    response gives an empty list.
    """
    t, v = _waveform(t, v)
    final = _scalar("final", final)
    prominence = _scalar("prominence", prominence, positive=True)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError("count must be a positive integer")
    times, values = _window(t, v, t_start, t_end)

    if band is not None:
        band = _scalar("band", band, positive=True)
        entered = np.flatnonzero(np.abs(values - final) <= band)
        if entered.size == 0:
            return []
        times, values = times[entered[0]:], values[entered[0]:]

    found = []
    direction = 0
    reference = values[0]
    peak_index = 0
    for k in range(1, values.size):
        value = values[k]
        if direction == 0:
            if abs(value - reference) >= prominence:
                direction = 1 if value > reference else -1
                peak_index = k
        elif direction * (value - values[peak_index]) > 0:
            peak_index = k
        elif direction * (values[peak_index] - value) >= prominence:
            found.append((float(times[peak_index]), float(values[peak_index] - final)))
            if len(found) == count:
                break
            direction = -direction
            peak_index = k
    return found


# STATIC LINEARITY


def endpoint_inl(levels, held):
    """Largest deviation of held from the straight line through its first and last point."""
    levels = _array("levels", levels)
    held = _array("held", held)
    if levels.shape != held.shape:
        raise ValueError(f"{levels.size} levels but {held.size} held values")
    if levels.size < 3:
        raise ValueError("endpoint INL needs at least three levels")
    _increasing("levels", levels)
    slope = (held[-1] - held[0]) / (levels[-1] - levels[0])
    line = held[0] + slope * (levels - levels[0])
    return float(np.max(np.abs(held - line)))


# NOISE


def integrate_density(f, density_v_per_rthz, f_low, f_high):
    """RMS noise from a spot density: sqrt of the trapezoid integral of density squared."""
    f = _array("frequency", f)
    density = _array("density", density_v_per_rthz)
    if f.shape != density.shape:
        raise ValueError(f"{f.size} frequencies but {density.size} densities")
    _increasing("frequency", f)
    if f[0] < 0:
        raise ValueError("frequency must not be negative")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ValueError(f"{f_low:g} to {f_high:g} Hz is not inside the grid {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[f_low], f[inside], [f_high]])
    power = np.interp(grid, f, density**2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def rss(*terms):
    """Root sum of squares of rms terms."""
    values = _array("terms", list(terms) if terms else None)
    if np.any(values < 0):
        raise ValueError("an rms term is negative")
    return float(np.sqrt(np.sum(values**2)))


def ktc_noise(temp_kelvin, capacitance):
    """Sampled rms noise sqrt(kT/C), in volts."""
    temp_kelvin = _scalar("temperature", temp_kelvin, positive=True)
    capacitance = _scalar("capacitance", capacitance, positive=True)
    return math.sqrt(Boltzmann * temp_kelvin / capacitance)


# POWER


def average_power(t, supply_current, vdd, t0, t1):
    """Mean of vdd * |i| over [t0, t1] by the trapezoid rule.

    vdd is a scalar or a waveform on the same time points. Pass whole clock periods.
    """
    t, current = _waveform(t, supply_current)
    if np.ndim(vdd) == 0:
        supply = np.full_like(t, _scalar("vdd", vdd, positive=True))
    else:
        supply = _array("vdd", vdd)
        if supply.shape != t.shape:
            raise ValueError("vdd and time differ in length")
    times, power = _window(t, supply * np.abs(current), t0, t1)
    return float(np.trapezoid(power, times) / (times[-1] - times[0]))


# LOOP GAIN


def tian_loop_gain(v_run, i_run):
    """Loop gain T by Tian's method from two AC runs on one probe.

    The probe at the break is a series source written `vprobe x y dc 0 ac ..` and a
    shunt source `iprobe 0 x dc 0 ac ..` that drives current into x. Each run is a
    pair (v, i) of complex arrays over frequency, with v = v(x) and i = i(vprobe),
    the current that enters the probe at x. v_run has vprobe at ac 1 and iprobe at
    ac 0, and i_run the reverse. T is positive at low frequency for a negative
    feedback loop, whichever side of the break x is on.
    """
    if v_run is None or i_run is None or len(v_run) != 2 or len(i_run) != 2:
        raise ValueError("each run must be a (v, i) pair")
    v1, i1 = (_array(name, values, kinds="iufc") for name, values in zip(("v of the voltage run", "i of the voltage run"), v_run))
    v2, i2 = (_array(name, values, kinds="iufc") for name, values in zip(("v of the current run", "i of the current run"), i_run))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise ValueError("the runs differ in length")
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(loop_gain)):
        raise ValueError("the probe data give no finite loop gain")
    return loop_gain


def phase_margin(f, loop_gain):
    """Unity-gain frequency and phase margin (degrees) of a negative feedback loop gain T.

    PM = 180 + angle(T) at |T| = 1, with the phase unwrapped from the lowest
    frequency, interpolated in log frequency. Where |T| crosses 1 more than once the
    smallest margin is returned with its frequency.
    """
    f = _array("frequency", f)
    loop_gain = _array("loop gain", loop_gain, kinds="iufc")
    if f.shape != loop_gain.shape:
        raise ValueError(f"{f.size} frequencies but {loop_gain.size} loop gain points")
    _increasing("frequency", f)
    if f[0] <= 0:
        raise ValueError("frequency must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise ValueError("|T| is not above 1 at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise ValueError("T is not positive at the lowest frequency (positive feedback or a swapped probe)")

    log_f = np.log10(f)
    log_magnitude = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = log_magnitude > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise ValueError("|T| never crosses 1")
    fraction = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
    crossing_f = 10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
    margins = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margins))
    return float(crossing_f[worst]), float(margins[worst])
