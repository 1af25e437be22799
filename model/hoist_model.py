"""Hoist channel model: gain, band edges, input noise and wake-up from block parameters."""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq


class ModelError(Exception):
    """A parameter set that the model can't use: missing, not a number, or out of its range."""


# fixture
R_MR = 39.0
R_FLEX = 1.0

# the ac bench takes its band edges 3 dB under the gain at 1 MHz
F_MID = 1e6


@dataclasses.dataclass
class Parameters:
    """Block figures at one corner, in SI units. Signs follow the channel's nets."""

    # input stage
    gms: float             # source transconductance of M1 and M2, with the sinks' output conductance
    r_l: float             # load at x and y
    f_in: float            # input pole: loop current into the drains
    c_x: float             # total capacitance at x or y, the second stage's and servo's inputs included
    front_sign: float      # sign of d(x - y) / d(g1 - g2)

    # second stage
    a2: float              # (outp - outn) / (x - y) into the load, signed
    f_out: float           # output pole

    # servo
    c_diff: float          # MIM capacitance between g1 and g2
    c_cm: float            # MIM capacitance from g1 (or g2) to the other nets
    g0_read: float
    g0_boost: float
    i_tail_read: float
    i_tail_boost: float
    offset_read: float     # x - y at which the servo's output current is zero
    offset_boost: float

    # wake-up
    v_gate: float          # g1 - g2 at equilibrium
    t_start: float         # bias start: enable until the gate common mode is up

    r_mr: float = R_MR
    r_flex: float = R_FLEX

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is {value!r}, not a finite number")
        positive = ("gms", "r_l", "f_in", "c_x", "f_out", "c_diff", "g0_read", "g0_boost",
                    "i_tail_read", "i_tail_boost", "r_mr")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} is {getattr(self, name):g}, it must be positive")
        for name in ("c_cm", "r_flex", "t_start"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} is {getattr(self, name):g}, it can't be negative")
        if abs(self.front_sign) != 1:
            raise ModelError(f"front_sign is {self.front_sign:g}, not +1 or -1")
        if self.a2 == 0:
            raise ModelError("a2 is zero")


@dataclasses.dataclass
class Timing:
    """Bench timing of the wake-up, in seconds."""

    t_request: float
    t_enable: float
    t_release: float
    window: float = 5e-3


# gain

def a1(gms, r_l, r_mr=R_MR, r_flex=R_FLEX):
    """A1 = 2 R_L / (R_MR + R_flex + 2/gms)"""
    return 2 * r_l / (r_mr + r_flex + 2 / gms)


def pole_xy(r_l, c_x):
    """f_xy = 1 / (2 pi R_L C_x)"""
    return 1 / (2 * math.pi * r_l * c_x)


def loop_capacitance(c_diff, c_cm):
    """C = C_diff + C_cm / 2, the capacitance that a differential gate current charges"""
    return c_diff + c_cm / 2


def f_low(a_1, g0, c_loop):
    """f_low = A1 g0 / (4 pi C)"""
    return a_1 * g0 / (4 * math.pi * c_loop)


def response(frequency, p):
    """Channel gain from the element to outp - outn: A1 A2, the servo's high pass and three poles."""
    f = np.asarray(frequency, dtype=float)
    a_1 = a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    corner = f_low(a_1, p.g0_read, loop_capacitance(p.c_diff, p.c_cm))
    high_pass = 1j * f / (1j * f + corner)
    poles = [p.f_in, pole_xy(p.r_l, p.c_x), p.f_out]
    low_pass = np.prod([1 / (1 + 1j * f / pole) for pole in poles], axis=0)
    return a_1 * abs(p.a2) * high_pass * low_pass


def gain_db(frequency, p):
    return float(20 * np.log10(np.abs(response(frequency, p))))


def band_edges(p):
    """Lower and upper -3 dB points against the gain at 1 MHz, as the ac bench takes them."""
    edge = gain_db(F_MID, p) - 3
    below = lambda f: gain_db(f, p) - edge  # noqa: E731
    try:
        low = brentq(below, 1.0, F_MID, xtol=1e-3, rtol=1e-9)
        high = brentq(below, F_MID, 1e11, xtol=1e-3, rtol=1e-9)
    except ValueError as error:
        raise ModelError(f"no -3 dB point in the range: {error}") from error
    return low, high


# input noise

def servo_noise_factor(frequency, p):
    """Servo input noise referred to the element: the loop gain f_low / f over A1."""
    a_1 = a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    return f_low(a_1, p.g0_read, loop_capacitance(p.c_diff, p.c_cm)) / (frequency * a_1)


def input_noise(frequency, p, front, second, servo):
    """Input noise density at one frequency with each contributor named, in V^2/Hz, and their sum.

    front maps each front-end contributor to its input-referred density, second and
    servo are the second stage's and the servo's densities at their own inputs (x - y),
    each a function of frequency.
    """
    contributions = {name: float(density(frequency)) for name, density in front.items()}
    a_1 = a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    poles_before = abs(1 / (1 + 1j * frequency / p.f_in)) * abs(1 / (1 + 1j * frequency / pole_xy(p.r_l, p.c_x)))
    contributions["second stage"] = float(second(frequency)) / (a_1 * poles_before) ** 2
    contributions["servo"] = float(servo(frequency)) * servo_noise_factor(frequency, p) ** 2
    total = sum(contributions.values())
    return contributions, total


def log_interpolated(frequencies, densities):
    """Density at any frequency inside a measured sweep, interpolated on log scales."""
    f = np.log(np.asarray(frequencies, dtype=float))
    d = np.asarray(densities, dtype=float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(d <= 0) or len(d) != len(f):
        raise ModelError("a noise sweep needs rising frequencies and positive densities")

    def density(frequency):
        x = math.log(frequency)
        if x < f[0] - 1e-9 or x > f[-1] + 1e-9:
            raise ModelError(f"{frequency:g} Hz is outside the noise sweep")
        return math.exp(np.interp(x, f, np.log(d)))
    return density


# wake-up

def slew_end_error(a_1, g0, i_tail):
    """Gate error where slewing ends: 2 n Ut at the OTA input, I_tail / g0 in weak inversion, over A1"""
    return i_tail / (g0 * a_1)


def slew_time(c_loop, dv, i_tail):
    """t_slew = C dV / (I_tail / 2): a fully steered pair gives each gate half the tail"""
    return c_loop * max(dv, 0.0) / (i_tail / 2)


def settling_tau(a_1, g0, c_loop):
    """tau = 2 C / (A1 g0)"""
    return 2 * c_loop / (a_1 * g0)


def low_pass(time, signal, tau):
    """First-order low pass of a piecewise-linear signal that starts settled, exact at the samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low = np.empty_like(signal)
    low[0] = signal[0]
    for k in range(len(time) - 1):
        h = time[k + 1] - time[k]
        decay = math.exp(-h / tau)
        ramp = 1 - tau * (1 - decay) / h
        low[k + 1] = decay * low[k] + (1 - decay) * signal[k] + (signal[k + 1] - signal[k]) * ramp
    return low


def ota_current(u, i_tail, g0):
    """Differential output current of a weak-inversion pair: I_tail tanh(g0 u / I_tail)"""
    return i_tail * np.tanh(g0 * u / i_tail)


@dataclasses.dataclass
class Release:
    """What a block run shows around one release, as functions of the time from the release.

    The record starts before the release (negative times) and runs on after it. drive is the
    x - y that the front end shows with g1 - g2 at v_gate, so it holds the element bias, the
    input bias and the gates' common mode as they settle. It is taken as held after the end of
    the record. glide is the servo's current as a share of its boost-to-read step (1 in boost,
    0 in read). kick is the charge that the release puts on the loop capacitance beside the
    servo's own output current, as a rise of g1 - g2 times C, and is zero before the release.
    """

    time: np.ndarray
    drive: np.ndarray
    glide: np.ndarray
    kick: np.ndarray

    def __post_init__(self):
        arrays = [np.asarray(values, dtype=float) for values in (self.time, self.drive, self.glide, self.kick)]
        self.time, self.drive, self.glide, self.kick = arrays
        if len(self.time) < 2 or any(len(values) != len(self.time) for values in arrays):
            raise ModelError("a release needs equal, non-trivial time, drive, glide and kick arrays")
        if not all(np.all(np.isfinite(values)) for values in arrays):
            raise ModelError("a release holds nan or inf")
        if np.any(np.diff(self.time) <= 0) or not self.time[0] <= 0 < self.time[-1]:
            raise ModelError("a release's times must rise through the release")
        if np.any(self.glide < 0) or np.any(self.glide > 1):
            raise ModelError("a glide share must lie between 0 and 1")

    def at(self, time):
        """drive, glide share and kick at the given times from the release"""
        boost = np.asarray(time) < 0
        drive = np.interp(time, self.time, self.drive)
        share = np.where(boost, 1.0, np.interp(time, self.time, self.glide))
        kick = np.where(boost, 0.0, np.interp(time, self.time, self.kick))
        return drive, share, kick


@dataclasses.dataclass
class Wake:
    t_slew_start: float
    t_slew_end: float
    tau_boost: float
    tau_read: float
    gate_error: float     # g1 - g2 short of its boost equilibrium at the release
    error_at_release: float  # output error from the read equilibrium at the release, before the kick
    release_error: float  # signed output error of largest size in the first 200 ns after the release
    t_settle: float       # boost held: request until the output is within the window
    t_wake: float         # request until the output stays within the window after the release


RELEASE_SPAN = 200e-9


def loop_grid(start, quiet, fine=1e-9, coarse=20e-9, fine_span=2e-6):
    """Times from the release: fine steps from start through the glide, coarse ones over the rest of the quiet window."""
    fine_times = np.concatenate([-np.arange(0, -start, fine)[:0:-1], np.arange(0, fine_span, fine)])
    return np.concatenate([fine_times, np.arange(fine_times[-1] + coarse, quiet + coarse / 2, coarse)])


def wake(p, timing, release, quiet=152e-6):
    """Wake-up trajectory: bias start, slewing of C_diff, boosted settling, then the release into read mode.

    The bias start and the slewing are closed forms, and so is the boosted settling time with
    boost held. From the end of slewing, or from the release if it comes first, the servo is
    stepped in time against the release's drive, with its current, g0 and offset gliding from
    their boost to their read values after the release and the kick's charge added, so that a
    release before the end of slewing slews on at the gliding current.
    """
    a_1 = a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    c_loop = loop_capacitance(p.c_diff, p.c_cm)
    gain = a_1 * abs(p.a2)
    gate_gain = p.front_sign * a_1

    # bias start, then slewing until the pair leaves full steering
    t0 = timing.t_enable + p.t_start
    error_slew = slew_end_error(a_1, p.g0_boost, p.i_tail_boost)
    t1 = t0 + slew_time(c_loop, abs(p.v_gate) - error_slew, p.i_tail_boost)
    gate_error = min(abs(p.v_gate), error_slew)

    # Settling at the boosted loop bandwidth. The pair's de/dt = -(I_tail / 2C) tanh(e / e_s) gives
    # t = tau ln(sinh(1) / sinh(e / e_s)) from the end of slewing, as the stepped loop below follows it.
    tau_boost = settling_tau(a_1, p.g0_boost, c_loop)
    limit = timing.window / gain
    settle = t1 + tau_boost * math.log(math.sinh(1) / math.sinh(limit / error_slew)) if gate_error > limit else t1
    t_settle = settle - timing.t_request

    # gates at the start of the stepped loop, short of the boost equilibrium against the drive
    if timing.t_release <= t0:
        raise ModelError("boost falls before the gates' common mode is up")
    if timing.t_release < t1:
        gate_error = abs(p.v_gate) - (timing.t_release - t0) * p.i_tail_boost / (2 * c_loop)
    time = loop_grid(min(t1 - timing.t_release, 0.0), quiet)
    drive, share, charge = release.at(time)
    gate = p.v_gate + (p.offset_boost - drive[0]) / gate_gain - math.copysign(gate_error, p.v_gate)

    current = p.i_tail_read + (p.i_tail_boost - p.i_tail_read) * share
    g0 = p.g0_read + (p.g0_boost - p.g0_read) * share
    offset = p.offset_read + (p.offset_boost - p.offset_read) * share
    xy = np.empty_like(time)
    xy[0] = gate_gain * (gate - p.v_gate) + drive[0]
    released = int(np.searchsorted(time, 0.0))
    for k in range(len(time) - 1):
        if k == released:
            gate_error = abs(gate - p.v_gate - (p.offset_boost - drive[k]) / gate_gain)
        h = time[k + 1] - time[k]
        u = xy[k] - offset[k]
        slope = g0[k] / np.cosh(g0[k] * u / current[k]) ** 2
        # C d(g1 - g2)/dt = -sign I_out / 2, taken implicitly in g1 - g2 so that the boosted steps stay stable
        rate = -p.front_sign * ota_current(u, current[k], g0[k]) / (2 * c_loop)
        gate += h * rate / (1 + h * a_1 * slope / (2 * c_loop)) + (charge[k + 1] - charge[k]) / c_loop
        xy[k + 1] = gate_gain * (gate - p.v_gate) + drive[k + 1]

    error = low_pass(time, p.a2 * (xy - p.offset_read), 1 / (2 * math.pi * p.f_out))
    error_at_release = float(error[released])
    time, error = time[released:], error[released:]
    early = time <= RELEASE_SPAN
    release_error = float(error[early][np.argmax(np.abs(error[early]))])

    outside = np.nonzero(np.abs(error) > timing.window)[0]
    if len(outside) == 0:
        t_wake = timing.t_release - timing.t_request
    elif outside[-1] == len(time) - 1:
        raise ModelError("the model's output is still outside the window at the end of the quiet window")
    else:
        index = outside[-1]
        e0, e1 = abs(error[index]), abs(error[index + 1])
        t_exit = time[index] + (e0 - timing.window) * (time[index + 1] - time[index]) / (e0 - e1)
        t_wake = timing.t_release + t_exit - timing.t_request

    return Wake(t0, t1, tau_boost, settling_tau(a_1, p.g0_read, c_loop), gate_error, error_at_release,
                release_error, t_settle, t_wake)


def minimum_hold(p, timing, release, period=20e-9, longest=255):
    """Fewest boost periods after which the output stays in the window from the release on.

    None when even the longest hold leaves the output outside the window.
    """
    def wakes_at_release(hold):
        moved = dataclasses.replace(timing, t_release=timing.t_enable + hold * period)
        try:
            result = wake(p, moved, release)
        except ModelError:
            return False
        return result.t_wake <= moved.t_release - timing.t_request + period / 1000

    if not wakes_at_release(longest):
        return None

    # a longer hold leaves a smaller residual, so the condition is monotonic
    short, long = -1, longest
    while long - short > 1:
        middle = (short + long) // 2
        if wakes_at_release(middle):
            long = middle
        else:
            short = middle
    return long
