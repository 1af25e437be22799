"""Waveform measures for the Hoist benches: wake-up time, tone gain, loop phase margin."""

import math

import numpy as np


# the sequencer's default boost hold, in periods of its 50 MHz clock
HOLD_CYCLES = 100
CLOCK_PERIOD = 20e-9
HOLD_TOLERANCE = 2e-9


class MeasureError(Exception):
    """A waveform that can't give the figure: missing, garbled or out of shape."""


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines, too few for a waveform")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header: {' '.join(header)})")

    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a value that is not a number: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")

    columns = {name: data[:, header.index(name)] for name in names}
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale column does not rise strictly")
    columns[header[0]] = scale
    return columns


def read_value(path):
    """Read the one value of an operating-point wrdata file (its last column)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        value = float(rows[-1][-1])
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"cannot read an operating-point value from {path}: {error}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{path} holds {value}")
    return value


def read_op(path, names):
    """Named values of an operating-point wrdata file written with wr_vecnames.

    The header names the last values of the row (ngspice may put a scale before them).
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        header, values = rows[0], [float(value) for value in rows[-1]]
    except (OSError, IndexError, ValueError) as error:
        raise MeasureError(f"cannot read operating-point values from {path}: {error}") from error
    if len(rows) != 2 or len(values) < len(header):
        raise MeasureError(f"{path} is not one header and one row of values")
    named = dict(zip(header, values[len(values) - len(header):]))
    missing = [name for name in names if name not in named]
    if missing:
        raise MeasureError(f"{path} has no value {', '.join(missing)} (header: {' '.join(header)})")
    if not all(math.isfinite(named[name]) for name in names):
        raise MeasureError(f"{path} holds nan or inf")
    return {name: named[name] for name in names}


def _check_waveform(time, *signals):
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    for signal in signals:
        if len(signal) != len(time):
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a waveform holds nan or inf")


def crossing(time, signal, level, rising, after=-math.inf):
    """Time of the first crossing of level in the given direction after a time, interpolated."""
    above = signal > level
    for index in range(1, len(signal)):
        if time[index] <= after:
            continue
        if rising and not above[index - 1] and above[index]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _mid_level(signal, name):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        raise MeasureError(f"{name} never moves")
    return 0.5 * (low + high)


def wake_events(time, wake, boost, sig):
    """Times of the wake request, the boost release and the start of the tone."""
    _check_waveform(time, wake, boost, sig)
    t_request = crossing(time, wake, _mid_level(wake, "the wake request"), rising=True)
    t_release = crossing(time, boost, _mid_level(boost, "boost"), rising=False, after=t_request)

    # the quiet window ends where the tone starts
    peak = float(np.max(np.abs(sig)))
    if peak <= 0:
        raise MeasureError("the bench tone never starts")
    started = np.nonzero(np.abs(sig) > 0.01 * peak)[0]
    t_tone = float(time[started[0]])
    if t_tone <= t_release:
        raise MeasureError("the tone starts before boost is released")
    return t_request, t_release, t_tone


def boost_edges(time, boost):
    """Times at half swing of the first rise of boost and of its next fall."""
    _check_waveform(time, boost)
    level = _mid_level(boost, "boost")
    t_boost = crossing(time, boost, level, rising=True)
    return t_boost, crossing(time, boost, level, rising=False, after=t_boost)


def check_hold(t_boost, t_release):
    """Raise unless boost was held for the default hold within HOLD_TOLERANCE."""
    held = t_release - t_boost
    if abs(held - HOLD_CYCLES * CLOCK_PERIOD) > HOLD_TOLERANCE:
        raise MeasureError(f"boost was held {held * 1e6:.4g} us, not the "
                           f"{HOLD_CYCLES * CLOCK_PERIOD * 1e6:.4g} us of hold_cycles = {HOLD_CYCLES}")


def sequencer_edges(time, en, boost):
    """Times at half swing of the first rise of en, and of the first rise and fall of boost."""
    _check_waveform(time, en, boost)
    t_enable = crossing(time, en, _mid_level(en, "en"), rising=True)
    return (t_enable,) + boost_edges(time, boost)


def wake_time(time, out, wake, boost, sig, out_read, window):
    """Wake-up time from the request until out stays within window of out_read.

    Only crossings after boost falls count. A run whose error is still over the
    window at the end of the quiet window has no value, and gives None with the
    reason.
    """
    _check_waveform(time, out, wake, boost, sig)
    t_request, t_release, t_tone = wake_events(time, wake, boost, sig)
    error = np.abs(out - out_read)

    quiet = time < t_tone
    last_quiet = np.nonzero(quiet)[0][-1]
    if error[last_quiet] > window:
        return None, (f"output still {error[last_quiet] * 1e3:.3g} mV off its read-mode value "
                      f"at the end of the quiet window ({time[last_quiet] * 1e6:.3g} us)")

    settling = np.nonzero(quiet & (time >= t_release) & (error > window))[0]
    if len(settling) == 0:
        return t_release - t_request, "within the window from the release on"
    index = settling[-1]
    t0, t1 = time[index], time[index + 1]
    e0, e1 = error[index], error[index + 1]
    t_settle = t0 + (e0 - window) * (t1 - t0) / (e0 - e1)
    return t_settle - t_request, "settled after the release"


def release_error(time, out, wake, boost, sig, out_read, span):
    """Largest output error in the span just after boost falls."""
    _check_waveform(time, out, wake, boost, sig)
    _, t_release, _ = wake_events(time, wake, boost, sig)
    inside = (time >= t_release) & (time <= t_release + span)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples just after the release")
    return float(np.max(np.abs(out[inside] - out_read)))


def _tone_fit(time, signal, frequency):
    omega = 2 * math.pi * frequency
    centred = time - time[0]
    basis = np.column_stack([np.sin(omega * centred), np.cos(omega * centred),
                             np.ones_like(centred), centred])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def tone_frequency(time, sig):
    """Frequency of a tone from its rising zero crossings."""
    rising = np.nonzero((sig[:-1] <= 0) & (sig[1:] > 0))[0]
    if len(rising) < 3:
        raise MeasureError("fewer than three periods of the tone")
    times = time[rising] - sig[rising] * (time[rising + 1] - time[rising]) / (sig[rising + 1] - sig[rising])
    return (len(times) - 1) / (times[-1] - times[0])


def tone_gain_db(time, out, sig, start):
    """Gain in dB of a tone from sig to out, fitted from start to the end of the record."""
    _check_waveform(time, out, sig)
    inside = time >= start
    if np.count_nonzero(inside) < 20:
        raise MeasureError("too few samples of the tone")
    t, o, s = time[inside], out[inside], sig[inside]
    frequency = tone_frequency(t, s)
    amplitude_in = _tone_fit(t, s, frequency)
    amplitude_out = _tone_fit(t, o, frequency)
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise MeasureError("no tone in the window")
    return 20 * math.log10(amplitude_out / amplitude_in)


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain, worst over its unity crossings.

    The loop gain is -returned / injected, so a loop with negative feedback
    starts between 0 and -90 degrees. The lowest frequency's phase is taken in
    (-270, 90], so a loop whose sign is wrong starts near -180 or -270 and gets a
    negative margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise MeasureError("loop gain and frequency differ in length or are empty")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("loop gain holds nan or inf")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise strictly")

    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no loop to judge")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = phase[0] % 360
    if start > 90:
        start -= 360
    phase += start - phase[0]

    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    margins, unity = [], []
    for index in range(1, len(loop)):
        m0, m1 = log_magnitude[index - 1], log_magnitude[index]
        if (m0 > 0) != (m1 > 0):
            share = m0 / (m0 - m1)
            unity.append(10 ** (log_frequency[index - 1] + share * (log_frequency[index] - log_frequency[index - 1])))
            margins.append(180 + phase[index - 1] + share * (phase[index] - phase[index - 1]))
    if not margins:
        raise MeasureError("the loop gain never falls to 1 in the sweep")
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(unity[worst])


def held_current(time, current, boost, span):
    """Least current over the last span of the boost hold.

    A source that never comes up during the hold, or collapses, gives a figure
    near zero.
    """
    _check_waveform(time, current, boost)
    t_boost, t_release = boost_edges(time, boost)
    if t_release - t_boost < span:
        raise MeasureError(f"boost was held {(t_release - t_boost) * 1e6:.3g} us, shorter than the "
                           f"{span * 1e6:.3g} us span")
    inside = (time >= t_release - span) & (time <= t_release)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples in the hold")
    return float(np.min(current[inside]))


def direction_held(time, direction, start, level, band):
    """Raise unless direction stays within band of level from start to the end of the run.

    The wake bench's sequencer loads bias_dir at the edge where en rises, so a wrong
    direction, or one that changes later in the run, shows here.
    """
    _check_waveform(time, direction)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples of dir after {start * 1e6:.4g} us")
    off = np.nonzero(np.abs(direction[inside] - level) > band)[0]
    if len(off):
        first = off[0]
        raise MeasureError(f"dir is at {direction[inside][first]:.3g} V at {time[inside][first] * 1e6:.4g} us, "
                           f"not at its read-mode {level:.3g} V")
