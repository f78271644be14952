import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.constants import Boltzmann
from scipy.optimize import least_squares

STEP = 5e-12            # integration step of the hold and track equations


def _positive(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} must be positive and finite")
    return array


def _non_negative(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} must be zero or positive")
    return array


# SMALL-SIGNAL AMPLIFIER


@dataclass
class Amplifier:
    """Two-stage Miller amplifier with Rz in series with Cc, inside a loop of factor beta.

    A field may be an array, so that one call covers many operating points at once.
    """
    gm1: float          # first stage, S
    r1: float           # ohm at n1
    c1: float           # F at n1
    gm2: float          # second stage
    r2: float           # ohm at the output
    c2: float           # F, the amplifier's own output
    rz: float
    cc: float
    beta: float = 1.0
    load: float = 0.0   # what the loop adds on the output, F
    mirror_lag: float = 0.0     # 1 / the mirror's pole, s; zero leaves the mirror out
    mirror_lead: float = 0.0    # 1 / the mirror's zero, s
    tail: float = 0.0   # the tail node's time constant, s; zero leaves it out

    def __post_init__(self):
        for item in fields(self):
            if item.name in ("beta", "load") + TIME_CONSTANTS:
                continue
            _positive(item.name, getattr(self, item.name))
        for name in TIME_CONSTANTS + ("load",):
            _non_negative(name, getattr(self, name))
        if np.any(np.asarray(self.mirror_lead) > np.asarray(self.mirror_lag)):
            raise ValueError("the mirror's zero must lie above its pole")
        beta = np.asarray(self.beta, dtype=float)
        if beta.size == 0 or not np.all(np.isfinite(beta)) or np.any(beta <= 0) or np.any(beta > 1):
            raise ValueError("beta must lie in (0, 1]")

    @property
    def dc_gain(self):
        return self.gm1 * self.r1 * self.gm2 * self.r2

    @property
    def mirror_share(self):
        """Share of the first stage's current that passes the mirror's pole (one half for a
        plain mirror, whose zero sits at twice its pole)."""
        lag = np.asarray(self.mirror_lag, dtype=float)
        return np.where(lag > 0, 1 - np.asarray(self.mirror_lead) / np.where(lag > 0, lag, 1), 0.0)

    def first_stage(self):
        """Numerator and denominator of the first stage's current over gm1 times the error.

        The mirror passes its share f of the current through its pole, (1 + s lead) / (1 + s lag).
        The tail node draws the pair's common-mode current, gm1 s tail / (1 + s tail) of the
        error, and the mirror's pole leaves f of it unbalanced, - f s lag / (1 + s lag).
        """
        lag, lead, tail, share = self.mirror_lag, self.mirror_lead, self.tail, self.mirror_share
        mirror = ([1.0, lead], [1.0, lag])
        tail_node = ([0.0, tail], [1.0, tail])
        unbalanced = _multiply([0.0, -share * lag], tail_node[0])
        numerator = _add(_multiply(mirror[0], tail_node[1]), unbalanced)
        return numerator, _multiply(mirror[1], tail_node[1])

    def open_loop(self):
        """Numerator and denominator of vout / vid, coefficients in ascending powers of s."""
        gm1, r1, c1, gm2, r2, rz, cc = self.gm1, self.r1, self.c1, self.gm2, self.r2, self.rz, self.cc
        c2 = self.c2 + self.load
        miller = [self.dc_gain, -self.dc_gain * cc * (1 / gm2 - rz)]
        stages = [
            1.0,
            r2 * (c2 + cc) + r1 * (c1 + cc) + gm2 * r1 * r2 * cc + rz * cc,
            r1 * r2 * (c1 * c2 + c1 * cc + c2 * cc) + rz * cc * (r1 * c1 + r2 * c2),
            r1 * r2 * rz * c1 * c2 * cc,
        ]
        first_numerator, first_denominator = self.first_stage()
        return _multiply(miller, first_numerator), _multiply(stages, first_denominator)

    def gain(self, frequency):
        """Open-loop vout / vid at frequency (Hz)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        numerator, denominator = self.open_loop()
        return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)

    def loop_gain(self, frequency):
        return self.beta * self.gain(frequency)

    def poles(self):
        """Open-loop poles in rad/s, lowest magnitude first."""
        _, denominator = self.open_loop()
        roots = np.roots(denominator[::-1])
        return roots[np.argsort(np.abs(roots))]

    def zero(self):
        """The Miller zero in rad/s; negative in the left half plane (Rz above 1/gm2), infinite at Rz = 1/gm2."""
        if self.rz == 1 / self.gm2:
            return math.inf
        return 1 / (self.cc * (1 / self.gm2 - self.rz))

    def closed_loop_poles(self):
        numerator, denominator = self.open_loop()
        total = np.array(_add(denominator, [self.beta * item for item in numerator]), dtype=complex)
        while total.size > 1 and total[-1] == 0:
            total = total[:-1]
        roots = np.roots(total[::-1])
        return roots[np.argsort(np.abs(roots))]

    def at(self, levels, level):
        """Fields interpolated over output level; self holds one array a field, one entry a level."""
        levels = np.asarray(levels, dtype=float)
        values = {}
        for item in fields(self):
            table = np.broadcast_to(np.asarray(getattr(self, item.name), dtype=float), levels.shape)
            values[item.name] = np.interp(level, levels, table)
        return Amplifier(**values)


TIME_CONSTANTS = ("mirror_lag", "mirror_lead", "tail")


def _multiply(first, second):
    """Product of two polynomials in ascending powers, coefficients scalars or arrays."""
    product = [0.0] * (len(first) + len(second) - 1)
    for i, a in enumerate(first):
        for j, b in enumerate(second):
            product[i + j] = product[i + j] + a * b
    return product


def _add(first, second):
    longer, shorter = (first, second) if len(first) >= len(second) else (second, first)
    return [a + (shorter[index] if index < len(shorter) else 0.0) for index, a in enumerate(longer)]


# FIT TO THE TRANSISTORS' LOOP


FITTED = ("gm1", "r1", "c1", "gm2", "r2", "c2", "mirror_lag", "tail")
MAGNITUDE_SCALE = 1.0   # dB, one residual unit of the fit
PHASE_SCALE = 3.0       # degrees, one residual unit
SPREAD = 3.0            # a parameter this many times off its start costs as much as one unit
FIT_STARTS = ((1.0, 1.0), (0.7, 2.5), (1.4, 2.5), (0.7, 1.0))  # mirror and tail times over the estimate


def phase_error_deg(first, second):
    return np.degrees(np.angle(np.asarray(first) / np.asarray(second)))


def magnitude_error_db(first, second):
    return 20 * np.log10(np.abs(np.asarray(first) / np.asarray(second)))


def fit_loop(start, reference, frequency, gain, limit=None):
    """The amplifier whose loop gain, kick on vcm included, best matches a measured loop gain.

    The fitted fields move in log from start. Each residual is the magnitude error in
    dB and the phase error in units of 3 degrees, and a pull of one unit for a field
    three times off its start keeps what the loop alone leaves open (gm1 against R1,
    gm2 against C2) near the devices' own figures. The mirror's zero is fitted as its
    ratio to the pole, which must stay above one. With a limit (Hz) the points above it
    are left out of the fit.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 10 or gain.shape != frequency.shape:
        raise ValueError("the fit needs a loop gain at ten frequencies or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise ValueError("the measured loop gain holds a non-finite or zero point")
    if limit is not None:
        inside = frequency <= limit
        if np.count_nonzero(inside) < 10:
            raise ValueError(f"fewer than ten points of the loop gain lie below {limit:g} Hz")
        frequency, gain = frequency[inside], gain[inside]
    for name in FITTED:
        _positive(f"start {name}", getattr(start, name))
    ratio = start.mirror_lag / start.mirror_lead if start.mirror_lead > 0 else 2.0
    initial = np.log([getattr(start, name) for name in FITTED] + [ratio - 1 if ratio > 1 else 1.0])
    kick = reference.factor(frequency)

    def amplifier(x):
        values = dict(zip(FITTED, np.exp(x[:-1])))
        values["mirror_lead"] = values["mirror_lag"] / (1 + np.exp(x[-1]))
        return replace(start, **values)

    def residuals(x):
        model = amplifier(x).loop_gain(frequency) * kick
        return np.concatenate([magnitude_error_db(model, gain) / MAGNITUDE_SCALE,
                               phase_error_deg(model, gain) / PHASE_SCALE,
                               (x - initial) / math.log(SPREAD)])

    # The mirror and the tail trade phase near the crossover, which leaves more than one
    # minimum, so the fit sets out from a few mirror and tail times and keeps the best.
    best = None
    for mirror, tail in FIT_STARTS:
        moved = initial.copy()
        moved[FITTED.index("mirror_lag")] += math.log(mirror)
        moved[FITTED.index("tail")] += math.log(tail)
        solution = least_squares(residuals, moved, method="trf", max_nfev=2000)
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise ValueError("the loop fit did not converge from any start")
    return amplifier(best.x)


# LARGE-SIGNAL HOLD


@dataclass
class Slew:
    tail: float         # first-stage tail current, A
    output: float       # current of the output stage's source (M7), A
    degeneration: float = 0.0   # M6 source resistor, ohm
    mirror_degeneration: float = 0.0    # gm3 times the mirror diode's source resistor

    def __post_init__(self):
        _positive("tail", self.tail)
        _positive("output", self.output)
        for name in ("degeneration", "mirror_degeneration"):
            _non_negative(name, getattr(self, name))


@dataclass
class Reference:
    """The vcm pin as the loop sees it: a capacitance behind the source resistance, kicked from X.

    The input pair couples every move of X onto vcm, and vcm then returns through
    its source. The kick arrives while the output lands, so it shapes the settling.
    """
    coupling: float     # from X onto vcm, F
    capacitance: float  # on vcm in all, F
    resistance: float   # of the vcm source, ohm

    def __post_init__(self):
        _positive("capacitance", self.capacitance)
        _positive("resistance", self.resistance)
        coupling = _non_negative("coupling", self.coupling)
        if np.any(coupling >= self.capacitance):
            raise ValueError("coupling must be less than the capacitance on vcm")

    @classmethod
    def from_ratio(cls, ratio, frequency, resistance):
        """From v(vcm) / v(x) at one frequency: s R Ck / (1 + s R C)."""
        omega_r = 2 * np.pi * frequency * resistance
        ratio = complex(ratio)
        if ratio.imag <= 0:
            raise ValueError(f"v(vcm) / v(x) of {ratio} is no kick through a capacitance")
        capacitance = ratio.real / (ratio.imag * omega_r)
        coupling = (ratio.imag + ratio.real * omega_r * capacitance) / omega_r
        return cls(coupling=coupling, capacitance=capacitance, resistance=resistance)

    def factor(self, frequency):
        """Loop gain with the kick over the loop gain without it."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        r = self.resistance
        return (1 + s * r * (self.capacitance - self.coupling)) / (1 + s * r * self.capacitance)


def second_stage(deviation, slew, gm2):
    """Current of M6 at a deviation of n1, from its quiescent current.

    M6 is taken in weak inversion over its source resistor, with its slope matched
    to gm2, so that the output stage cuts off the way the transistor does.
    """
    quiescent, resistor = slew.output, slew.degeneration
    thermal = quiescent * (1 / gm2 - resistor)
    if np.any(thermal <= 0):
        raise ValueError("1/gm2 must exceed the M6 source resistor")
    exponent = deviation / (thermal + resistor * quiescent)
    for _ in range(8):
        grown = np.exp(exponent)
        exponent = exponent - ((thermal * exponent + resistor * quiescent * (grown - 1) - deviation)
                               / (thermal + resistor * quiescent * grown))
    return quiescent * np.exp(exponent)


def mirror_conductance(current, slew):
    """The mirror diode's conductance at a current, over its quiescent conductance.

    The diode is taken in weak inversion behind its source resistor, so the conductance
    falls with the current and is zero at none: the mirror cuts off rather than lag.
    """
    share = np.maximum(current, 0.0) / (slew.tail / 2)
    degeneration = slew.mirror_degeneration
    return share * (1 + degeneration) / (1 + degeneration * share)


def pair_device(source_to_gate, slew, gm1):
    """Current of one side of the input pair at its source-to-gate deviation.

    Below its quiescent point it turns off exponentially, and above it grows on its
    quiescent gm, so that the tail node settles where the sides share the tail current
    and a large error leaves one side with all of it.
    """
    half = slew.tail / 2
    slope = half / gm1
    below = half * np.exp(np.minimum(source_to_gate, 0.0) / slope)
    return np.where(source_to_gate < 0, below, half + gm1 * source_to_gate)


def first_stage(amplifier, slew, state, error):
    """Current into n1 and d/dt of the mirror's current and the tail node, for an error at the pair.

    M1 (gate on vcm) drives n1 directly, and M2 (gate on X) feeds the mirror's diode,
    whose copy M4 pulls from n1. The tail node (a deviation from its quiescent
    voltage, vcm's move aside) carries the tail current less both sides on its own
    capacitance, 2 gm1 tail. Without that node the sides split the tail at once. The
    diode charges its gate only with what M2 carries, so a falling output, which turns
    M2 off, leaves the mirror to cut off rather than lag.
    """
    a = amplifier
    mirror, tail_node = state[4], state[5]
    half = slew.tail / 2

    # the pair's sides
    tail_on = np.asarray(a.tail) > 0
    differential = slew.tail * np.tanh(a.gm1 * error / slew.tail)
    direct = np.where(tail_on, pair_device(tail_node, slew, a.gm1) - half, differential / 2)
    diode = np.where(tail_on, pair_device(tail_node - error, slew, a.gm1) - half, -differential / 2)
    capacitance = 2 * a.gm1 * np.where(tail_on, a.tail, 1.0)
    rate_tail = np.where(tail_on, -(direct + diode) / capacitance, 0.0)

    # mirror
    mirror_on = np.asarray(a.mirror_lag) > 0
    rate_mirror = np.where(mirror_on, mirror_conductance(half + mirror, slew) * (diode - mirror)
                           / np.where(mirror_on, a.mirror_lag, 1.0), 0.0)
    share = a.mirror_share
    copied = np.where(mirror_on, 2 * share * mirror + (1 - 2 * share) * diode, diode)
    return direct - copied, rate_mirror, rate_tail


def stages(amplifier, slew, state, error):
    """d/dt of v1, vc, the mirror and the tail node, and the current into the output node,
    for an error at the pair."""
    v1, vc, vo = state[0], state[1], state[2]
    a = amplifier
    through_rz = (v1 - vc - vo) / a.rz
    first, rate_mirror, rate_tail = first_stage(a, slew, state, error)
    second = slew.output - second_stage(v1, slew, a.gm2) - vo / a.r2
    return ((first - v1 / a.r1 - through_rz) / a.c1, through_rz / a.cc, rate_mirror, rate_tail,
            second + through_rz)


def hold_derivative(amplifier, slew, reference, state):
    """d/dt of (v1, vc, vo, vcm, mirror, tail), deviations from the settled hold.

    The error at X is beta times the output's deviation, because Cs and the
    parasitic at X divide the output onto X once S3 has closed, less the kick on
    vcm. The first stage gives at most its tail current, and the output rises no
    faster than M7 charges it once M6 has cut off.
    """
    a = amplifier
    vo, vcm = state[2], state[3]
    rate_v1, rate_vc, rate_mirror, rate_tail, current = stages(a, slew, state, a.beta * vo - vcm)
    output = current / (a.c2 + a.load)
    kick = (reference.coupling * a.beta * output - vcm / reference.resistance) / reference.capacitance
    return np.array([rate_v1, rate_vc, output, kick, rate_mirror, rate_tail])


def rk4(derivative, state, duration, step=STEP, keep=True):
    """Fixed-step Runge-Kutta of derivative(time, state): the times and the state at each,
    or with keep False the last state."""
    _positive("duration", duration)
    _positive("step", step)
    count = int(math.ceil(duration / step))
    step = duration / count
    state = np.array(state, dtype=float)
    if keep:
        history = np.empty((count + 1,) + state.shape)
        history[0] = state
    for index in range(count):
        time = index * step
        k1 = derivative(time, state)
        k2 = derivative(time + step / 2, state + step / 2 * k1)
        k3 = derivative(time + step / 2, state + step / 2 * k2)
        k4 = derivative(time + step, state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if keep:
            history[index + 1] = state
    if not keep:
        return state
    return np.linspace(0.0, duration, count + 1), history


@dataclass
class HoldStart:
    """The hold's start, just before S3 closes."""
    sampled: float      # charge on Cs, as the input that it was sampled from
    previous: float     # converter capacitor, the last held value
    track: float        # amplifier output in track (vcm plus its error)
    final: float        # where the hold will settle
    c_converter: float  # part of the loop load held at previous


def initial_state(amplifier, reference, start, opened=None, plate=0.0):
    """(v1, vc, vo, vcm, mirror, tail) deviations just after S3 closes.

    The output, the converter capacitor and the bottom plate share their charge at
    once. Rz keeps n1 from following, so Cc carries its track voltage into the hold,
    or the state that the open loop left (opened, from open_loop). The bottom plate
    arrives at the sampled level plus S1's kick (plate). X jumps with the bottom
    plate and kicks vcm through the pair.
    """
    c_rest = amplifier.load - start.c_converter
    if np.any(c_rest < 0):
        raise ValueError("the converter capacitor exceeds the loop load")
    if opened is None:
        opened = track_state(amplifier, start)
    v1, vc, amplifier_output, vcm, mirror, tail = opened
    bottom = start.sampled + plate
    total = amplifier.c2 + amplifier.load
    output = (amplifier.c2 * (start.final + amplifier_output) + start.c_converter * start.previous
              + c_rest * bottom) / total
    jump = amplifier.beta * (output - bottom)
    vcm = vcm + reference.coupling / reference.capacitance * jump
    ones = np.ones_like(output)
    return np.array([v1 * ones, vc * ones, output - start.final, vcm * ones, mirror * ones, tail * ones],
                    dtype=float)


def track_state(amplifier, start):
    """(v1, vc, vo, vcm, mirror, tail) deviations in track, the amplifier following X at the
    track level. The pair's error is what holds n1 there, and the mirror and the tail
    node sit at their settled share of it."""
    a = amplifier
    v1 = -(start.track - start.final) / (a.gm2 * a.r2)
    error = v1 / (a.gm1 * a.r1)
    mirror = np.where(np.asarray(a.mirror_lag) > 0, -a.gm1 * error / 2, 0.0)
    tail = np.where(np.asarray(a.tail) > 0, error / 2, 0.0)
    return np.array([v1, v1 - (start.track - start.final), start.track - start.final,
                     np.zeros_like(v1), mirror, tail], dtype=float)


@dataclass
class Kick:
    """S1 turning off while the loop is open, from phi1e falling to phi2 rising.

    S1's channel charge pulls the bottom plate and, through Cs, X. The amplifier sees
    X move with no feedback until S3 closes.
    """
    gap: float          # phi1e falling to phi2 rising, s
    x: np.ndarray       # X's move at equal fractions of the gap, from 0 to 1, V
    plate: float        # the bottom plate's move at phi2 rising, V

    def __post_init__(self):
        _positive("gap", self.gap)
        x = np.asarray(self.x, dtype=float)
        if x.ndim < 1 or x.shape[-1] < 2 or not np.all(np.isfinite(x)):
            raise ValueError("the kick needs X at two fractions of the gap or more")
        if not np.all(np.isfinite(np.asarray(self.plate, dtype=float))):
            raise ValueError("the kick on the bottom plate is not finite")
        self.x = x

    def x_at(self, fraction):
        """X's move at a fraction of the gap, one value a row of x."""
        position = fraction * (self.x.shape[-1] - 1)
        index = min(int(position), self.x.shape[-1] - 2)
        weight = position - index
        return self.x[..., index] * (1 - weight) + self.x[..., index + 1] * weight

    def slope(self, fraction):
        """d(X)/dt at a fraction of the gap."""
        intervals = self.x.shape[-1] - 1
        index = min(int(fraction * intervals), intervals - 1)
        return (self.x[..., index + 1] - self.x[..., index]) * intervals / self.gap


def open_loop_derivative(amplifier, slew, reference, state, x, slope):
    """d/dt of (v1, vc, vo, vcm, mirror, tail) with S4 and S3 both off: the output drives its
    own node only, and the first stage sees X's move less vcm's."""
    vcm = state[3]
    rate_v1, rate_vc, rate_mirror, rate_tail, current = stages(amplifier, slew, state, x - vcm)
    kick = (reference.coupling * slope - vcm / reference.resistance) / reference.capacitance
    return np.array([rate_v1, rate_vc, current / amplifier.c2, kick, rate_mirror, rate_tail])


def open_loop(amplifier, slew, reference, start, kick, step=STEP):
    """(v1, vc, vo, vcm, mirror, tail) when S3 closes, from the track state through the gap.

    Integrated in fractions of the gap, so that holds of different levels, whose gaps
    differ, share one count of steps.
    """
    count = int(math.ceil(np.max(kick.gap) / step))

    # one unit of time a step, so that rk4 takes exactly count steps
    def derivative(index, state):
        fraction = index / count
        return kick.gap / count * open_loop_derivative(amplifier, slew, reference, state,
                                                        kick.x_at(fraction), kick.slope(fraction))

    return rk4(derivative, track_state(amplifier, start), float(count), 1.0, keep=False)


def hold_start(amplifier, slew, reference, start, kick=None, step=STEP):
    """(v1, vc, vo, vcm, mirror, tail) just after S3 closes; with a kick, from the open loop."""
    if kick is None:
        return initial_state(amplifier, reference, start)
    return initial_state(amplifier, reference, start, open_loop(amplifier, slew, reference, start, kick, step),
                         kick.plate)


def hold_step(amplifier, slew, reference, start, duration, step=STEP, kick=None):
    """Output waveform of one hold, time from S3 closing; with a kick, the open loop first."""
    time, history = rk4(lambda _, state: hold_derivative(amplifier, slew, reference, state),
                        hold_start(amplifier, slew, reference, start, kick, step), duration, step)
    return time, start.final + history[:, 2]


# STATIC TRANSFER


class StaticTransfer:
    """Error at X against output level in the closed hold loop, from a DC sweep."""

    def __init__(self, output, error):
        output = np.asarray(output, dtype=float)
        error = np.asarray(error, dtype=float)
        if output.ndim != 1 or output.size < 3 or output.shape != error.shape:
            raise ValueError("static transfer needs matching sweeps of three points or more")
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(error))):
            raise ValueError("static transfer holds a non-finite value")
        if np.any(np.diff(output) <= 0):
            raise ValueError("the output does not rise along the sweep")
        self.output, self.error = output, error

    def at(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level < self.output[0]) or np.any(level > self.output[-1]):
            raise ValueError(f"{level} V lies outside the sweep {self.output[0]:.3f} to {self.output[-1]:.3f} V")
        return np.interp(level, self.output, self.error)

    def held(self, sampled, track, beta):
        """Settled hold output: Cs keeps X at track error plus beta times (vout - sampled)."""
        offset = self.at(track)
        output = np.array(sampled, dtype=float)
        for _ in range(20):
            output = sampled + (self.at(output) - offset) / beta
        return output


# TRACK


class Switch:
    """S1 in track against signal level, from the sampler's sweep: its on-resistance and
    the capacitance on either side of it (input on vin, plate on the bottom plate, Cs
    included), in F.
    """

    def __init__(self, level, resistance, input, plate):
        level = np.asarray(level, dtype=float)
        columns = [np.asarray(item, dtype=float) for item in (resistance, input, plate)]
        if level.ndim != 1 or level.size < 2 or any(item.shape != level.shape for item in columns):
            raise ValueError("switch sweep needs matching level, resistance and capacitances")
        if not all(np.all(np.isfinite(item)) for item in [level] + columns):
            raise ValueError("switch sweep holds a non-finite value")
        if np.any(np.diff(level) <= 0):
            raise ValueError("switch sweep must rise in level")
        if any(np.any(item <= 0) for item in columns):
            raise ValueError("switch sweep needs positive resistance and capacitances")
        self.level = level
        self.resistance, self.input, self.plate = columns

    def at(self, level):
        return np.interp(level, self.level, self.resistance)

    def input_at(self, level):
        return np.interp(level, self.level, self.input)

    def plate_at(self, level):
        return np.interp(level, self.level, self.plate)

    @property
    def change(self):
        return float(self.resistance.max() - self.resistance.min())


def track(switch, source, signal, times, window=20e-9, step=STEP):
    """Bottom-plate voltage at times, tracking signal(t) through the source and S1.

    Two nodes: vin with its own capacitance behind the source, and the bottom plate
    behind S1. Both capacitances and S1 follow the level, so the current that the
    source carries is drawn nonlinearly before S1 is reached. Each sample starts
    window before its instant on the signal, which is many time constants, so the
    start is forgotten.
    """
    _positive("source", source)
    times = np.asarray(times, dtype=float)
    start = times - window
    state = np.array([signal(start), signal(start)], dtype=float)

    # S1 with the smaller capacitance is the fast pole; the step is kept below it so
    # that Runge-Kutta stays stable at a low resistance.
    fastest = np.min(switch.resistance * switch.input * switch.plate / (switch.input + switch.plate))
    step = min(step, fastest / 2)

    def derivative(offset, state):
        vin, plate = state
        drawn = (signal(start + offset) - vin) / source
        through = (vin - plate) / switch.at(plate)
        return np.array([(drawn - through) / switch.input_at(vin), through / switch.plate_at(plate)])

    state = rk4(derivative, state, window, step, keep=False)
    return state[1]


def ktc_samples(temperature_c, capacitance, count, seed):
    """Sampled kT/C noise of one capacitor, count samples, seeded."""
    _positive("capacitance", capacitance)
    sigma = math.sqrt(Boltzmann * (temperature_c + 273.15) / capacitance)
    return np.random.default_rng(seed).normal(0.0, sigma, count)


# MEASUREMENTS


def sfdr_db(samples, signal_bin):
    """SFDR of a coherent record: fundamental over the largest other bin, DC left out.

    No window: the record must hold a whole number of periods of the input.
    """
    if samples is None:
        raise ValueError("no samples")
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("SFDR needs a 1-D record of eight samples or more")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a non-finite value")
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError("the signal bin must be an integer")
    if not 0 < signal_bin < samples.size // 2:
        raise ValueError(f"bin {signal_bin} is not between DC and Nyquist")
    power = np.abs(np.fft.rfft(samples)) ** 2
    spurs = np.delete(power[1:], signal_bin - 1)
    largest = spurs.max()
    if power[signal_bin] <= 0:
        raise ValueError("no power in the signal bin")
    if largest <= 0:
        return math.inf
    return float(10 * np.log10(power[signal_bin] / largest))


def settle_error_pct(model, transistor):
    """Largest |model - transistor| / transistor over the steps, in percent.

    Both are dicts of settling times by step. A step that never settles on either
    side cannot be compared, so the figure is infinite.
    """
    if not model or not transistor:
        raise ValueError("settling times missing")
    if set(model) != set(transistor):
        raise ValueError(f"model steps {sorted(model)} differ from transistor steps {sorted(transistor)}")
    worst = 0.0
    for name, reference in transistor.items():
        value = model[name]
        for label, number in (("model", value), ("transistor", reference)):
            if number is None or isinstance(number, bool) or not isinstance(number, (int, float, np.floating)):
                raise ValueError(f"{label} settling of {name} is not a number")
            if math.isnan(number) or number < 0:
                raise ValueError(f"{label} settling of {name} is {number}")
        if math.isinf(value) or math.isinf(reference):
            return math.inf
        if reference == 0:
            raise ValueError(f"transistor settling of {name} is zero")
        worst = max(worst, abs(value - reference) / reference * 100)
    return worst
