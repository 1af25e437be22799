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
    cm_gain: float         # d(x - y) / d(gate common mode), signed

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

    t_request: float = 0.2e-6
    t_enable: float = 0.25e-6
    t_release: float = 2.25e-6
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


def high_pass(time, signal, tau):
    """First-order high pass of a piecewise-linear signal that starts from rest, exact at the samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low = np.zeros_like(signal)
    for k in range(len(time) - 1):
        h = time[k + 1] - time[k]
        decay = math.exp(-h / tau)
        ramp = 1 - tau * (1 - decay) / h
        low[k + 1] = decay * low[k] + (1 - decay) * signal[k] + (signal[k + 1] - signal[k]) * ramp
    return signal - low


def check_move(move):
    """A common-mode move after the release: times from the release, rising, and finite deviations."""
    time, deviation = (np.asarray(values, dtype=float) for values in move)
    if len(time) < 2 or len(time) != len(deviation):
        raise ModelError("the common-mode move needs equal, non-trivial time and deviation arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(deviation))):
        raise ModelError("the common-mode move holds nan or inf")
    if time[0] < 0 or np.any(np.diff(time) <= 0):
        raise ModelError("the common-mode move's times must rise from the release on")
    return time, deviation


@dataclasses.dataclass
class Wake:
    t_slew_start: float
    t_slew_end: float
    tau_boost: float
    tau_read: float
    residual: float       # output error from the boost equilibrium at the release
    release_step: float   # output error from the read equilibrium just after the release
    t_settle: float       # boost held: request until the output is within the window
    t_wake: float         # request until the output stays within the window after the release


def wake(p, cm_move, timing=Timing(), quiet=152e-6, step=2e-9):
    """Wake-up trajectory: bias start, slewing of C_diff, boosted settling, release and read-mode decay.

    cm_move holds the gates' common-mode deviation after the release (times from the
    release, volts), which reaches x - y through cm_gain and then the servo's high pass.
    """
    a_1 = a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    c_loop = loop_capacitance(p.c_diff, p.c_cm)
    gain = a_1 * abs(p.a2)
    # output error per volt of gate error (g1 - g2 short of its equilibrium)
    out_per_gate = -p.front_sign * a_1 * p.a2

    # bias start, then slewing until the pair leaves full steering
    t0 = timing.t_enable + p.t_start
    error_slew = slew_end_error(a_1, p.g0_boost, p.i_tail_boost)
    t1 = t0 + slew_time(c_loop, abs(p.v_gate) - error_slew, p.i_tail_boost)
    gate_error = min(abs(p.v_gate), error_slew)

    # exponential settling at the boosted loop bandwidth
    tau_boost = settling_tau(a_1, p.g0_boost, c_loop)
    limit = timing.window / gain
    settle = t1 + tau_boost * math.log(gate_error / limit) if gate_error > limit else t1
    t_settle = settle - timing.t_request

    if timing.t_release <= t1:
        raise ModelError("boost is released before C_diff has slewed")
    residual = out_per_gate * math.copysign(gate_error, p.v_gate) * math.exp(-(timing.t_release - t1) / tau_boost)

    # release: the servo's equilibrium moves with its offset, and the output follows x - y
    shift = p.a2 * (p.offset_boost - p.offset_read)
    release_step = residual + shift
    tau_read = settling_tau(a_1, p.g0_read, c_loop)

    # read mode: the step decays with the read loop, and the common-mode move adds its own
    move_time, deviation = check_move(cm_move)
    if move_time[-1] < quiet:
        move_time, deviation = np.append(move_time, quiet), np.append(deviation, 0.0)
    time = np.arange(0, quiet, step)
    error = release_step * np.exp(-time / tau_read)
    error += p.cm_gain * p.a2 * np.interp(time, move_time, high_pass(move_time, deviation, tau_read))
    outside = np.nonzero(np.abs(error) > timing.window)[0]
    if len(outside) == 0:
        t_wake = timing.t_release - timing.t_request
    elif outside[-1] == len(time) - 1:
        raise ModelError("the model's output is still outside the window at the end of the quiet window")
    else:
        index = outside[-1]
        e0, e1 = abs(error[index]), abs(error[index + 1])
        t_exit = time[index] + (e0 - timing.window) * step / (e0 - e1)
        t_wake = timing.t_release + t_exit - timing.t_request

    return Wake(t0, t1, tau_boost, tau_read, residual, release_step, t_settle, t_wake)


def minimum_hold(p, cm_move, timing=Timing(), period=20e-9, longest=255):
    """Fewest boost periods after which the output stays in the window from the release on.

    None when even the longest hold leaves the output outside the window.
    """
    def wakes_at_release(hold):
        release = timing.t_enable + hold * period
        try:
            result = wake(p, cm_move, dataclasses.replace(timing, t_release=release))
        except ModelError:
            return False
        return result.t_wake <= release - timing.t_request + period / 1000

    check_move(cm_move)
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
