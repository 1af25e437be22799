import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

from measure import (MeasureError, phase_margin, read_columns, read_op, read_value,  # noqa: E402
                     release_error, sequencer_edges, tone_gain_db, wake_time)

CASES = os.path.join(HERE, "cases")
WINDOW = 5e-3

# bench timing of the wake deck, with a short quiet window and the bench's own
T_REQUEST, T_ENABLE, T_RELEASE, T_TONE, T_END = 0.2e-6, 0.25e-6, 2.25e-6, 5e-6, 7e-6
T_TONE_BENCH, T_END_BENCH = 155e-6, 157e-6


def wake_record(error_after_release, error_before_release=lambda t: 0 * t, out_read=-2e-3,
                t_tone=T_TONE, t_end=T_END, step=1e-9):
    time = np.arange(0, t_end, step)
    wake = np.where(time >= T_REQUEST, 1.8, 0.0)
    boost = np.where((time >= T_ENABLE) & (time < T_RELEASE), 1.8, 0.0)
    sig = np.where(time >= t_tone, 0.5e-3 * np.sin(2 * math.pi * 10e6 * (time - t_tone)), 0.0)
    error = np.where(time < T_RELEASE, error_before_release(time), error_after_release(time - T_RELEASE))
    return time, out_read + error, wake, boost, sig, out_read


def test_wake_time_exponential_settling():
    # 8 mV decaying with 0.5 us: inside 5 mV after 0.5 ln(8/5) us
    record = wake_record(lambda t: 8e-3 * np.exp(-t / 0.5e-6))
    value, _ = wake_time(*record, WINDOW)
    expected = T_RELEASE - T_REQUEST + 0.5e-6 * math.log(8 / 5)
    assert value == pytest.approx(expected, rel=2e-3)


def test_wake_time_negative_error_and_slower_decay():
    record = wake_record(lambda t: -8e-3 * np.exp(-t / 1e-6))
    value, _ = wake_time(*record, WINDOW)
    assert value == pytest.approx(T_RELEASE - T_REQUEST + 1e-6 * math.log(8 / 5), rel=2e-3)


def test_wake_time_settled_before_release_counts_from_release():
    record = wake_record(lambda t: 1e-3 + 0 * t, error_before_release=lambda t: 50e-3 * np.exp(-t / 0.2e-6))
    value, reason = wake_time(*record, WINDOW)
    assert value == pytest.approx(T_RELEASE - T_REQUEST, rel=1e-3)
    assert "release" in reason


def test_wake_time_early_crossing_has_no_value():
    # inside the window before the release, 60 mV after it, decaying with the read loop's 9 us
    record = wake_record(lambda t: 60e-3 * np.exp(-t / 9e-6))
    value, reason = wake_time(*record, WINDOW)
    assert value is None
    assert "quiet window" in reason


def late_excursion(t):
    # inside 5 mV by 5 us, through zero, then a -8 mV swing peaking 10 us after the release
    return 4e-3 * np.exp(-t / 1e-6) - 8e-3 * np.exp(-((t - 10e-6) ** 2) / (2 * (2e-6) ** 2))


def test_wake_time_late_excursion_gives_the_last_exit():
    record = wake_record(late_excursion, t_tone=T_TONE_BENCH, t_end=T_END_BENCH, step=5e-9)
    time, out, out_read = record[0], record[1], record[5]
    at_5us = np.searchsorted(time, 5e-6)
    assert abs(out[at_5us] - out_read) < WINDOW
    value, reason = wake_time(*record, WINDOW)
    last_exit = 10e-6 + 2e-6 * math.sqrt(2 * math.log(8 / 5))
    assert value == pytest.approx(T_RELEASE - T_REQUEST + last_exit, rel=1e-3)
    assert "settled" in reason


def test_wake_time_late_excursion_is_missed_by_a_short_window():
    # the same run cut at 5 us looks settled at the release, which is why the bench runs long
    value, _ = wake_time(*wake_record(late_excursion), WINDOW)
    assert value == pytest.approx(T_RELEASE - T_REQUEST, rel=1e-3)


def test_wake_time_still_outside_at_the_end_of_a_long_window():
    # 60 mV decaying with 100 us is still 13 mV off when the tone starts
    record = wake_record(lambda t: -60e-3 * np.exp(-t / 100e-6), t_tone=T_TONE_BENCH, t_end=T_END_BENCH, step=5e-9)
    value, reason = wake_time(*record, WINDOW)
    assert value is None
    assert "quiet window" in reason


def test_release_error_takes_the_largest_just_after_release():
    record = wake_record(lambda t: 3e-3 * np.exp(-t / 50e-9) - 1e-3)
    assert release_error(*record, 200e-9) == pytest.approx(2e-3, rel=1e-3)
    record = wake_record(lambda t: -4e-3 + 0 * t)
    assert release_error(*record, 200e-9) == pytest.approx(4e-3, rel=1e-6)


def test_wake_time_fails_without_release_or_tone():
    time, out, wake, boost, sig, out_read = wake_record(lambda t: 0 * t)
    with pytest.raises(MeasureError):
        wake_time(time, out, wake, np.zeros_like(boost), sig, out_read, WINDOW)
    with pytest.raises(MeasureError):
        wake_time(time, out, wake, boost, np.zeros_like(sig), out_read, WINDOW)
    with pytest.raises(MeasureError):
        wake_time(time, out[:-5], wake, boost, sig, out_read, WINDOW)
    out_nan = out.copy()
    out_nan[100] = np.nan
    with pytest.raises(MeasureError):
        wake_time(time, out_nan, wake, boost, sig, out_read, WINDOW)


def ramp(time, start, level, edge=200e-12):
    return level * np.clip((time - start) / edge, 0, 1)


def test_sequencer_edges_at_half_swing():
    time = np.arange(0, 3e-6, 50e-12)
    en = ramp(time, 0.25e-6, 1.6)
    boost = ramp(time, 0.252e-6, 1.6) - ramp(time, 2.25e-6, 1.6)
    t_enable, t_boost, t_release = sequencer_edges(time, en, boost)
    assert t_enable == pytest.approx(0.25e-6 + 100e-12, abs=1e-12)
    assert t_boost == pytest.approx(0.252e-6 + 100e-12, abs=1e-12)
    assert t_release == pytest.approx(2.25e-6 + 100e-12, abs=1e-12)


def test_sequencer_edges_keep_en_and_boost_apart():
    time = np.arange(0, 3e-6, 50e-12)
    en = ramp(time, 0.31e-6, 1.95)
    boost = ramp(time, 0.25e-6, 1.95) - ramp(time, 1.25e-6, 1.95)
    t_enable, t_boost, t_release = sequencer_edges(time, en, boost)
    assert t_enable == pytest.approx(0.31e-6 + 100e-12, abs=1e-12)
    assert t_boost == pytest.approx(0.25e-6 + 100e-12, abs=1e-12)
    assert t_release == pytest.approx(1.25e-6 + 100e-12, abs=1e-12)


def test_sequencer_edges_fail_without_edges():
    time = np.arange(0, 3e-6, 50e-12)
    en = ramp(time, 0.25e-6, 1.8)
    with pytest.raises(MeasureError):
        sequencer_edges(time, en, ramp(time, 0.25e-6, 1.8))
    with pytest.raises(MeasureError):
        sequencer_edges(time, 0 * time, en - ramp(time, 2.25e-6, 1.8))
    with pytest.raises(MeasureError):
        sequencer_edges(time, en[:-1], en)


def test_tone_gain_with_offset_and_drift():
    time = np.arange(0, 1e-6, 0.5e-9)
    sig = 0.5e-3 * np.sin(2 * math.pi * 10e6 * time + 0.3)
    gain = 10 ** (31 / 20)
    out = -gain * sig + 3e-3 + 1e3 * time * 1e-3
    assert tone_gain_db(time, out, sig, 0) == pytest.approx(31, abs=0.02)
    assert tone_gain_db(time, 2 * out, sig, 0) == pytest.approx(31 + 20 * math.log10(2), abs=0.02)


def test_tone_gain_fails_without_tone():
    time = np.arange(0, 1e-6, 0.5e-9)
    with pytest.raises(MeasureError):
        tone_gain_db(time, np.zeros_like(time), np.zeros_like(time), 0)


def integrator_loop(f_unity, f_second, sign=1):
    # one integrator with a finite DC gain, and a second pole
    frequency = np.logspace(0, 9, 400)
    s = 2j * math.pi * frequency
    dc_gain = 1e6
    pole = 2 * math.pi * f_unity / dc_gain
    return frequency, sign * dc_gain / (1 + s / pole) / (1 + s / (2 * math.pi * f_second))


def test_phase_margin_of_known_loop():
    # second pole placed so that the margin is 60 degrees
    f_cross = 1e5
    f_second = f_cross / math.tan(math.radians(30))
    f_unity = f_cross * math.sqrt(1 + math.tan(math.radians(30)) ** 2)
    pm, unity = phase_margin(*integrator_loop(f_unity, f_second))
    assert pm == pytest.approx(60, abs=0.5)
    assert unity == pytest.approx(f_cross, rel=0.02)


def test_phase_margin_of_wrong_sign_is_negative():
    pm, _ = phase_margin(*integrator_loop(1e5, 1e8, sign=-1))
    assert pm < 0


def test_phase_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(0, 8, 9)
    magnitude = np.array([100, 10, 2, 0.5, 2, 10, 0.5, 0.1, 0.01])
    first_worse = np.array([-90, -90, -150, -150, -100, -100, -100, -100, -100])
    second_worse = np.array([-90, -90, -100, -100, -100, -150, -150, -150, -150])
    for phases, expected in ((first_worse, 30), (second_worse, 30)):
        loop = magnitude * np.exp(1j * np.radians(phases))
        pm, _ = phase_margin(frequency, loop)
        assert pm == pytest.approx(expected, abs=1e-6)


def test_phase_margin_fails_on_bad_input():
    frequency, loop = integrator_loop(1e5, 1e8)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:-1], loop)
    broken = loop.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(frequency, broken)
    with pytest.raises(MeasureError):
        phase_margin(frequency, loop / 1e9)
    with pytest.raises(MeasureError):
        phase_margin(frequency[:100], loop[:100])


def test_read_columns():
    columns = read_columns(os.path.join(CASES, "wrdata_good.dat"), ["out", "boost"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["boost"]) == [0, 1.8, 0]
    assert read_value(os.path.join(CASES, "op_value.dat")) == pytest.approx(-1.234e-3)


@pytest.mark.parametrize("name", ["wrdata_nan.dat", "wrdata_cut.dat", "wrdata_no_boost.dat", "missing.dat"])
def test_read_columns_fails_on_garbled_input(name):
    with pytest.raises(MeasureError):
        read_columns(os.path.join(CASES, name), ["out", "wake", "boost", "sig"])


def test_read_op_by_name():
    values = read_op(os.path.join(CASES, "op_read_mode.dat"), ["out_read", "en_read", "boost_read"])
    assert values == {"out_read": pytest.approx(2.2e-4), "en_read": pytest.approx(1.95),
                      "boost_read": pytest.approx(1.4e-6)}
    assert read_op(os.path.join(CASES, "op_value.dat"), ["out_read"])["out_read"] == pytest.approx(-1.234e-3)


@pytest.mark.parametrize("name", ["op_garbled.dat", "wrdata_good.dat", "missing.dat"])
def test_read_op_fails_on_garbled_input(name):
    with pytest.raises(MeasureError):
        read_op(os.path.join(CASES, name), ["out_read"])


def test_read_op_fails_on_a_missing_name():
    with pytest.raises(MeasureError, match="boost_read"):
        read_op(os.path.join(CASES, "op_value.dat"), ["out_read", "boost_read"])


def test_read_value_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        read_value(os.path.join(CASES, "op_garbled.dat"))
    with pytest.raises(MeasureError):
        read_value(os.path.join(CASES, "missing.dat"))


def test_check_hold_takes_the_default_hold_and_refuses_one_cycle_more_or_less():
    from measure import CLOCK_PERIOD, HOLD_CYCLES, check_hold
    check_hold(0.27e-6, 0.27e-6 + HOLD_CYCLES * CLOCK_PERIOD + 1e-9)
    for cycles in (HOLD_CYCLES - 1, HOLD_CYCLES + 1, 2 * HOLD_CYCLES):
        with pytest.raises(MeasureError, match="boost was held"):
            check_hold(0.27e-6, 0.27e-6 + cycles * CLOCK_PERIOD)
