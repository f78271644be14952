import math
from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy.optimize import brentq

GRID_POINTS = (1001, 40001)    # fewest and most samples of the step response up to its horizon
GRID_DENSITY = 20       # samples per time constant of the fastest pole
HORIZON_FLOOR = 1e-6    # extrema are searched until the envelope falls to this share of the band
TOUCH = 1e-4            # a turning point this close to a bound, relative to the band, counts as inside
RESIDUAL = 1e-6         # extremum conditions met to this share of the band
RZ_STEP = 1.02          # ratio between Rz trials along the peak contour
RZ_RANGE = 10.0         # the contour is followed up to this multiple of the two-pole Rz
MAX_EVALUATIONS = 20000


class SizingError(RuntimeError):
    """No sizing meets the extremum conditions, or the search did not converge."""


@dataclass(frozen=True)
class Amplifier:
    gm1: float          # first stage, into n1
    r1: float
    c1: float
    gm2: float          # second stage, into the output
    r2: float
    c2: float
    rz: float           # nulling resistor, n1 to Cc
    cc: float           # Miller capacitor, Rz to the output
    beta: float = 1.0   # feedback factor
    c_first: float = 0.0
    c_load: float = 0.0
    g_load: float = 0.0
    first_stage: tuple = ((1.0,), (1.0,))   # gm1's own frequency factor, N(s) / D(s), ascending in s
    feedback: tuple = ((1.0,), (1.0,))      # beta's own frequency factor

    def __post_init__(self):
        for name in ("gm1", "r1", "c1", "gm2", "r2", "c2", "rz", "cc", "beta"):
            _check(name, getattr(self, name), positive=True)
        for name in ("c_first", "c_load", "g_load"):
            _check(name, getattr(self, name), positive=False)
        if self.beta > 1:
            raise ValueError(f"feedback factor {self.beta} is above 1")
        for name in ("first_stage", "feedback"):
            factor = getattr(self, name)
            if len(factor) != 2 or any(len(part) == 0 for part in factor):
                raise ValueError(f"{name} must be a numerator and a denominator")
            for part in factor:
                for coefficient in part:
                    _check(name, coefficient, positive=None)
                if part[0] != 1.0:
                    raise ValueError(f"{name} must be one at DC")

    def sized(self, rz, cc):
        return replace(self, rz=rz, cc=cc)

    def two_stage(self):
        """The amplifier without the first stage's and the feedback's own frequency factors."""
        return replace(self, first_stage=((1.0,), (1.0,)), feedback=((1.0,), (1.0,)))


def _check(name, value, positive):
    """A finite real number; positive True asks for more than zero, False for zero or more,
    None for any sign."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive is not None and (value < 0 or (positive and value == 0)):
        raise ValueError(f"{name} = {value:g} must be {'positive' if positive else 'zero or more'}")


def _band(band):
    _check("band", band, positive=True)
    if band >= 0.5:
        raise ValueError(f"band {band:g} is not below half the step")
    return float(band)


# TRANSFER FUNCTION

def frequency_scale(amp):
    """Unity-gain frequency of the loop, beta gm1 / Cc, in rad/s."""
    return amp.beta * amp.gm1 / amp.cc


def scaled(coefficients, scale):
    """A polynomial in s, in ascending powers, rewritten in s / scale."""
    return np.array([value * scale ** power for power, value in enumerate(coefficients)], dtype=float)


def closed_loop(amp):
    """Numerator and denominator of vout/vin in s / frequency_scale, lowest power first.

    Node n1 carries G1 + s C1, the output G2 + s C2 with the load, and Rz in series
    with Cc joins them as s Cc / (1 + s Rz Cc). The common factor 1 + s Rz Cc is
    divided out, so the two-stage denominator is of third order and its numerator of
    first. The first stage's own factor (the mirror and the tail node) multiplies gm1,
    and the feedback's own factor (the kick on vcm) multiplies beta.
    """
    scale = frequency_scale(amp)
    node1 = np.array([1 / amp.r1, (amp.c1 + amp.c_first) * scale])
    node2 = np.array([1 / amp.r2 + amp.g_load, (amp.c2 + amp.c_load) * scale])
    series = np.array([1.0, amp.rz * amp.cc * scale])
    miller = np.array([0.0, amp.cc * scale])
    forward = poly.polysub(amp.gm2 * series, miller)
    first_numerator, first_denominator = (scaled(part, scale) for part in amp.first_stage)
    feedback_numerator, feedback_denominator = (scaled(part, scale) for part in amp.feedback)

    amplifier = poly.polymul(amp.gm1 * forward, first_numerator)
    open_loop = poly.polymul(
        poly.polyadd(poly.polymul(poly.polymul(node1, node2), series),
                     poly.polymul(miller, poly.polyadd(poly.polyadd(node1, node2), [amp.gm2]))),
        first_denominator)
    numerator = poly.polymul(amplifier, feedback_denominator)
    denominator = poly.polyadd(poly.polymul(open_loop, feedback_denominator),
                               amp.beta * poly.polymul(amplifier, feedback_numerator))
    return numerator, denominator


def dc_gain(amp):
    numerator, denominator = closed_loop(amp)
    return numerator[0] / denominator[0]


def zero(amp):
    """The zero at s = 1 / (Cc (1/gm2 - Rz)), in rad/s, negative (left half plane) when Rz > 1/gm2."""
    if amp.rz == 1 / amp.gm2:
        return -math.inf
    return 1 / (amp.cc * (1 / amp.gm2 - amp.rz))


def poles(amp):
    """Closed-loop poles in rad/s, slowest first."""
    _, denominator = closed_loop(amp)
    roots = poly.polyroots(denominator) * frequency_scale(amp)
    return roots[np.argsort(np.abs(roots))]


def open_loop_poles(amp):
    """Poles of the two-stage amplifier alone (beta = 0), slowest first."""
    amp = amp.two_stage()
    numerator, denominator = closed_loop(amp)
    roots = poly.polyroots(poly.polysub(denominator, amp.beta * numerator)) * frequency_scale(amp)
    return roots[np.argsort(np.abs(roots))]


# STEP RESPONSE

class StepResponse:
    """Exact step response, divided by its final value, by partial fractions.

    v(t) = 1 + sum_k r_k exp(p_k t), with r_k = N(p_k) / (p_k D'(p_k) H(0)).
    """

    def __init__(self, amp):
        numerator, denominator = closed_loop(amp)
        scale = frequency_scale(amp)
        roots = poly.polyroots(denominator)
        if np.any(roots.real >= 0):
            raise ValueError("the closed loop is unstable: a pole in the right half plane")
        spacing = min(abs(a - b) for k, a in enumerate(roots) for b in roots[k + 1:])
        if spacing < 1e-7 * np.abs(roots).max():
            raise ValueError("repeated closed-loop poles: partial fractions do not apply")
        final = numerator[0] / denominator[0]
        residues = (poly.polyval(roots, numerator)
                    / (roots * poly.polyval(roots, poly.polyder(denominator)) * final))

        self.amp = amp
        self.scale = scale
        self.poles = roots * scale
        self.residues = residues
        self.gain = final

    def error(self, t):
        """v(t) - 1 at t in seconds."""
        t = np.asarray(t, dtype=float)
        return np.real((np.exp(np.multiply.outer(t, self.poles)) * self.residues).sum(axis=-1))

    def value(self, t):
        return 1 + self.error(t)

    def slope(self, t):
        t = np.asarray(t, dtype=float)
        return np.real((np.exp(np.multiply.outer(t, self.poles)) * (self.residues * self.poles)).sum(axis=-1))

    def envelope_time(self, level):
        """First time after which |v - 1| stays below level, from the sum of |r_k| exp(Re p_k t)."""
        decay = -self.poles.real
        magnitude = np.abs(self.residues)

        def excess(t):
            return float(np.sum(magnitude * np.exp(-decay * t))) - level

        if excess(0) <= 0:
            return 0.0
        late = 1 / decay.min()
        while excess(late) > 0:
            late *= 2
        return brentq(excess, 0, late, xtol=1e-9 / self.scale, rtol=1e-12)

    def _grid(self, level):
        end = self.envelope_time(level)
        count = end * np.abs(self.poles).max() * GRID_DENSITY
        return np.linspace(0, end, int(np.clip(count, *GRID_POINTS)))

    def extrema(self, band, count=2):
        """First count turning points after v enters 1 +- band, as (time, value, +1 for a maximum or -1)."""
        band = _band(band)
        times = self._grid(HORIZON_FLOOR * band)
        entered = np.flatnonzero(np.abs(self.error(times)) <= band)
        if entered.size == 0:
            return []
        times = times[entered[0]:]
        slope = self.slope(times)
        found = []
        for k in np.flatnonzero(np.sign(slope[:-1]) * np.sign(slope[1:]) < 0):
            instant = brentq(self.slope, times[k], times[k + 1], xtol=1e-12 / self.scale, rtol=1e-14)
            found.append((instant, float(self.value(instant)), 1 if slope[k] > 0 else -1))
            if len(found) == count:
                break
        return found

    def settling_time(self, band):
        """Last exit of |v - 1| from the closed band, with the step at t = 0."""
        band = _band(band)
        times = self._grid(band)
        outside = np.flatnonzero(np.abs(self.error(times)) > band)
        if outside.size == 0:
            return 0.0
        k = outside[-1]
        if k == times.size - 1:
            raise ValueError("the response is outside the band at its own envelope time")
        return brentq(lambda t: abs(float(self.error(t))) - band, times[k], times[k + 1],
                      xtol=1e-12 / self.scale, rtol=1e-14)


# TWO-POLE START

def overshoot_damping(band):
    """Damping of a two-pole step whose single overshoot equals the band."""
    band = _band(band)
    return -math.log(band) / math.hypot(math.pi, math.log(band))


def cancelling_rz(amp, cc):
    """Rz that puts the zero exactly on the output pole, (gm2 + G2) / C2.

    At that frequency (A1 + gm2)(A2 + gm2) = 0 makes the open loop vanish for every
    Cc, so the zero cancels a pole of the open and of the closed loop alike.
    """
    load = amp.c2 + amp.c_load
    return 1 / amp.gm2 + load / ((amp.gm2 + 1 / amp.r2 + amp.g_load) * cc)


def pair_damping(amp):
    """Damping of the quadratic left once the cancelled output pole is divided out."""
    _, denominator = closed_loop(amp)
    cancelled = -(amp.gm2 + 1 / amp.r2 + amp.g_load) / (amp.c2 + amp.c_load) / frequency_scale(amp)
    quadratic, _ = poly.polydiv(denominator, [-cancelled, 1.0])
    return quadratic[1] / (2 * math.sqrt(quadratic[0] * quadratic[2]))


def two_pole_sizing(amp, band):
    """Rz and Cc of the optimum two-pole response: zero on the output pole, one overshoot of band.

    This is the doublet-cancelled rule of the practical procedure in the thesis
    (section "Discussion"), taken exactly: the zero is placed on (gm2 + G2) / C2
    rather than on the approximate output pole, and Cc is found for the damping
    whose overshoot equals the band. The rule knows two stages only, so the first
    stage's and the feedback's own factors are left out of it.
    """
    amp = amp.two_stage()
    target = overshoot_damping(band)

    def mismatch(log_cc):
        cc = math.exp(log_cc)
        return pair_damping(amp.sized(cancelling_rz(amp, cc), cc)) - target

    low, high = math.log(amp.cc) - 1, math.log(amp.cc) + 1
    for _ in range(40):
        if mismatch(low) < 0 < mismatch(high):
            break
        low, high = low - 1, high + 1
    else:
        raise SizingError(f"no Cc gives the two-pole damping {target:.4f} for a {band:g} band")
    cc = math.exp(brentq(mismatch, low, high, xtol=1e-12))
    return cancelling_rz(amp, cc), cc


# DECOMPRESSED SIZING

@dataclass(frozen=True)
class Sizing:
    rz: float
    cc: float
    peak: tuple         # (time, value) of the first maximum after the rise
    valley: tuple       # (time, value) of the next minimum
    settling: float     # into the band, from the step
    start: tuple        # two-pole (rz, cc) the search began from
    evaluations: int


def extremum_values(amp, band):
    """Peak and valley after the rise; a missing turning point reads as the final value."""
    found = StepResponse(amp).extrema(band, count=2)
    peak = valley = 1.0
    if found and found[0][2] > 0:
        peak = found[0][1]
        if len(found) == 2:
            valley = found[1][1]
    return peak, valley


def settle(amp, band):
    """Settling time in which a turning point within TOUCH of a bound counts as inside."""
    return StepResponse(amp).settling_time(band * (1 + TOUCH))


class _Search:
    """Follows the contour on which the first peak sits on 1 + band, from the two-pole
    sizing towards larger Rz, until the valley reaches 1 - band.

    This is the practical procedure of the thesis (section "Discussion"), raising Rz
    and lowering Cc, made exact: at each Rz, Cc is solved for the peak, so the two
    conditions are met one after the other by one-dimensional root finding. A Newton
    search on both at once stalls where the response has no overshoot at all, because
    there both conditions read flat.
    """

    def __init__(self, amp, band):
        self.amp, self.band = amp, band
        self.evaluations = 0

    def values(self, rz, cc):
        self.evaluations += 1
        if self.evaluations > MAX_EVALUATIONS:
            raise SizingError(f"the search did not converge within {MAX_EVALUATIONS} evaluations")
        try:
            return extremum_values(self.amp.sized(rz, cc), self.band)
        except ValueError as error:
            raise SizingError(f"Rz {rz:.4g} ohm, Cc {cc:.4g} F: {error}") from None

    def peak_excess(self, rz, log_cc):
        return (self.values(rz, math.exp(log_cc))[0] - 1 - self.band) / self.band

    def peak_cc(self, rz, guess):
        """Cc at which the first peak sits on the upper bound; overshoot falls as Cc grows."""
        low = high = math.log(guess)
        width = 0.01
        for _ in range(60):
            if self.peak_excess(rz, low) > 0:
                break
            low -= width
            width *= 1.5
        else:
            raise SizingError(f"no Cc gives a {self.band:g} overshoot at Rz {rz:.4g} ohm")
        width = 0.01
        for _ in range(60):
            if self.peak_excess(rz, high) < 0:
                break
            high += width
            width *= 1.5
        else:
            raise SizingError(f"every Cc overshoots past {self.band:g} at Rz {rz:.4g} ohm")
        log_cc = brentq(lambda x: self.peak_excess(rz, x), low, high, xtol=1e-12)
        miss = abs(self.peak_excess(rz, log_cc))
        if miss > RESIDUAL:
            # the first peak jumps from one turning point to another here
            raise SizingError(f"no sizing puts the extrema on the {self.band:g} bounds: the peak contour "
                              f"breaks off at Rz {rz:.4g} ohm (misses {miss:.2g} of the band)")
        return math.exp(log_cc)

    def valley_excess(self, log_rz, guess):
        rz = math.exp(log_rz)
        cc = self.peak_cc(rz, guess)
        return (self.values(rz, cc)[1] - 1 + self.band) / self.band, cc


def decompressed_sizing(amp, band):
    """Rz and Cc whose first peak sits on 1 + band and whose next minimum sits on 1 - band."""
    band = _band(band)
    start = two_pole_sizing(amp, band)
    search = _Search(amp, band)

    log_rz, cc = math.log(start[0]), start[1]
    excess, cc = search.valley_excess(log_rz, cc)
    if excess <= 0:
        raise SizingError("the two-pole sizing already undershoots past the lower bound")
    for _ in range(int(math.log(RZ_RANGE) / math.log(RZ_STEP)) + 1):
        previous, previous_cc = log_rz, cc
        log_rz += math.log(RZ_STEP)
        excess, cc = search.valley_excess(log_rz, cc)
        if excess < 0:
            break
    else:
        raise SizingError(f"no sizing puts the extrema on the {band:g} bounds: the valley stays above "
                          f"1 - band up to {RZ_RANGE:g} times the two-pole Rz")

    log_rz = brentq(lambda x: search.valley_excess(x, previous_cc)[0], previous, log_rz, xtol=1e-12)
    rz = math.exp(log_rz)
    cc = search.peak_cc(rz, previous_cc)

    sized = amp.sized(rz, cc)
    peak, valley = search.values(rz, cc)
    misses = abs(peak - 1 - band) / band, abs(valley - 1 + band) / band
    if max(misses) > RESIDUAL:
        raise SizingError(f"no sizing puts the extrema on the {band:g} bounds "
                          f"(misses {misses[0]:.2g} and {misses[1]:.2g} of the band)")
    found = StepResponse(sized).extrema(band, count=2)
    if len(found) < 2 or found[0][2] < 0 or not found[0][1] > 1 > found[1][1]:
        raise SizingError("the solution has no peak followed by a valley")
    if rz <= 1 / amp.gm2:
        raise SizingError(f"the solution puts the zero in the right half plane (Rz {rz:.4g} ohm)")
    return Sizing(rz=rz, cc=cc, peak=found[0][:2], valley=found[1][:2], settling=settle(sized, band),
                  start=start, evaluations=search.evaluations)
