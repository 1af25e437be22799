import dataclasses
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import hoist_model as hm  # noqa: E402
import model as bench  # noqa: E402
from hoist_model import ModelError, Parameters, Release, Timing  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")
TIMING = Timing(t_request=0.2e-6, t_enable=0.25e-6, t_release=2.25e-6, window=5e-3)


def case(name):
    return os.path.join(CASES, name)


def parameters(**changes):
    """A channel near the architecture's numbers: 2/gms = 30 ohm, R_L = 245 ohm, so A1 = 7."""
    values = dict(gms=2 / 30, r_l=245.0, f_in=300e6, c_x=1e-12, front_sign=-1.0, a2=5.0, f_out=100e6,
                  c_diff=100e-12, c_cm=0.0, g0_read=4e-6, g0_boost=800e-6, i_tail_read=0.4e-6,
                  i_tail_boost=80e-6, offset_read=0.0, offset_boost=0.0, v_gate=0.25, t_start=0.5e-6)
    values.update(changes)
    return Parameters(**values)


# gain and band edges

def test_a1_from_known_numbers():
    assert hm.a1(2 / 27, 210.0) == pytest.approx(420 / 67, rel=1e-12)
    assert hm.a1(2 / 30, 245.0) == pytest.approx(7.0, rel=1e-12)


def test_f_low_from_known_numbers():
    # A1 g0 / (4 pi C): 6.3 x 3.6 uS over 4 pi 100 pF is 18.05 kHz, not twice or half that
    assert hm.f_low(6.3, 3.6e-6, 100e-12) == pytest.approx(18048, rel=1e-3)


def test_loop_capacitance_takes_half_the_common_mode_capacitors():
    assert hm.loop_capacitance(100e-12, 10e-12) == pytest.approx(105e-12, rel=1e-12)


def test_band_edges_of_known_poles():
    # three equal poles at 300 MHz give -3 dB at 0.5098 of one
    p = parameters(f_in=300e6, f_out=300e6, c_x=1 / (2 * math.pi * 245.0 * 300e6))
    low, high = hm.band_edges(p)
    assert high == pytest.approx(300e6 * math.sqrt(2 ** (1 / 3) - 1), rel=3e-3)
    assert low == pytest.approx(hm.f_low(7.0, 4e-6, 100e-12), rel=5e-3)
    assert hm.gain_db(1e6, p) == pytest.approx(20 * math.log10(35), abs=0.01)


# noise

def flat(density):
    return lambda frequency: density


def test_noise_sum_of_two_known_sources():
    p = parameters()
    contributions, total = hm.input_noise(10e6, p, {"pair": flat(1e-18), "loads": flat(3e-18)}, flat(0.0), flat(0.0))
    assert contributions["pair"] == 1e-18 and contributions["loads"] == 3e-18
    assert math.sqrt(total) == pytest.approx(2e-9, rel=1e-9)


def test_second_stage_noise_is_divided_by_a1_squared():
    p = parameters(f_in=1e12, c_x=1e-18)
    contributions, _ = hm.input_noise(1e6, p, {}, flat(49e-18), flat(0.0))
    assert contributions["second stage"] == pytest.approx(1e-18, rel=1e-6)


def test_servo_noise_falls_with_the_loop_gain():
    p = parameters()
    corner = hm.f_low(7.0, 4e-6, 100e-12)
    contributions, _ = hm.input_noise(10 * corner, p, {}, flat(0.0), flat(49e-14))
    # referred to the element: f_low / f over A1
    assert contributions["servo"] == pytest.approx(49e-14 * (0.1 / 7) ** 2, rel=1e-6)


def test_log_interpolation_and_its_range():
    density = hm.log_interpolated([1e4, 1e6], [1e-16, 1e-18])
    assert density(1e5) == pytest.approx(1e-17, rel=1e-9)
    with pytest.raises(ModelError):
        density(2e6)
    with pytest.raises(ModelError):
        hm.log_interpolated([1e6, 1e4], [1e-16, 1e-18])


# wake-up

C_LOOP = 100e-12
TAU_READ = 2 * C_LOOP / (7 * 4e-6)


def release(drive=None, glide_tau=None, kick=0.0, end=160e-6):
    """A release with the servo at its read current 1 ns after boost falls, or gliding with glide_tau."""
    time = np.concatenate([[-3e-6, 0.0], np.geomspace(1e-9, end, 400)])
    if glide_tau is None:
        glide = np.where(time > 0, 0.0, 1.0)
    else:
        glide = np.where(time > 0, np.exp(-time / glide_tau), 1.0)
    drives = np.zeros_like(time) if drive is None else drive(time)
    charges = np.where(time > 0, kick, 0.0)
    return Release(time, drives, glide, charges)


QUIET = release()


def test_settling_of_a_known_tau():
    p = parameters()
    result = hm.wake(p, TIMING, QUIET)
    tau = 2 * 100e-12 / (7 * 800e-6)
    error_slew = 80e-6 / (800e-6 * 7)
    t_slew = 100e-12 * (0.25 - error_slew) / 40e-6
    # the pair's tanh: tau ln(sinh 1 / sinh(e / e_s)) from the end of slewing
    expected = 0.25e-6 + 0.5e-6 + t_slew + tau * math.log(math.sinh(1) / math.sinh(5e-3 / 35 / error_slew)) - 0.2e-6
    assert result.tau_boost == pytest.approx(tau, rel=1e-12)
    assert result.t_settle == pytest.approx(expected, rel=1e-9)
    assert result.t_wake == pytest.approx(2.05e-6, rel=1e-12)


def test_settling_catches_a_halved_g0():
    fast = hm.wake(parameters(), TIMING, QUIET).t_settle
    slow = hm.wake(parameters(g0_boost=400e-6), TIMING, QUIET).t_settle
    assert slow > 1.05 * fast


def test_minimum_hold_is_the_settling_time_in_clock_periods():
    # with no offset shift the output stays in the window once the residual is under 5 mV
    p = parameters()
    settle = hm.wake(p, TIMING, QUIET).t_settle
    expected = math.ceil((settle + 0.2e-6 - 0.25e-6) / 20e-9)
    # This settling ends 0.5 ns before a clock edge, and the output pole and the stepped loop's
    # backward steps delay the output by a little more than that.
    assert hm.minimum_hold(p, TIMING, QUIET) in (expected, expected + 1)
    assert 50 < expected < 100


def test_minimum_hold_catches_a_halved_g0():
    fast = hm.minimum_hold(parameters(), TIMING, QUIET)
    slow = hm.minimum_hold(parameters(g0_boost=400e-6), TIMING, QUIET)
    assert slow > fast + 3


def test_minimum_hold_of_a_step_that_never_fits_has_no_value():
    # a 10 mV release step leaves the window whatever the hold
    assert hm.minimum_hold(parameters(offset_boost=2e-3), TIMING, QUIET) is None


def test_release_step_decays_with_the_read_loop():
    # 2 mV of servo offset shift times A2 = 5 is a 10 mV step, out after tau_read ln 2
    for sign in (1, -1):
        result = hm.wake(parameters(offset_boost=sign * 2e-3), TIMING, QUIET)
        assert result.error_at_release == pytest.approx(sign * 10e-3, rel=1e-3)
        assert result.release_error == pytest.approx(sign * 10e-3, rel=1e-3)
        # the pair's tanh slows the read loop by about 0.1% at 2 mV
        assert result.t_wake == pytest.approx(2.05e-6 + TAU_READ * math.log(2), rel=2e-3)


def test_release_step_that_never_settles_fails():
    with pytest.raises(ModelError):
        hm.wake(parameters(offset_boost=2e-3, g0_read=1e-9), TIMING, QUIET)


def test_kick_reaches_the_output_with_its_sign():
    # 1 fC on 100 pF is 10 uV at the gates, times -A1 A2 = -35 at the output
    for charge in (1e-15, -1e-15, 2e-15):
        result = hm.wake(parameters(), TIMING, release(kick=charge))
        assert result.release_error == pytest.approx(-35 * charge / C_LOOP, rel=0.01)


def test_drive_reaches_the_output_and_the_read_loop_takes_it_out():
    # a 2 mV step at x - y is 10 mV at the output, out after tau_read ln 2
    for size in (2e-3, -2e-3, 4e-3):
        result = hm.wake(parameters(), TIMING, release(drive=lambda time: np.where(time > 0, size, 0.0)))
        assert result.release_error == pytest.approx(5 * size, rel=0.01)
        expected = 2.05e-6 + TAU_READ * math.log(abs(size) * 5 / 5e-3)
        assert result.t_wake == pytest.approx(expected, rel=2e-3)


def test_drive_before_the_release_is_held_by_the_boosted_loop():
    # the boosted loop cancels a drive held through the release, so nothing moves
    result = hm.wake(parameters(), TIMING, release(drive=lambda time: 0 * time + 1e-3))
    assert result.release_error == pytest.approx(0, abs=1e-6)


def test_drive_moving_before_the_release_leaves_the_boosted_loop_behind():
    # a ramp of 1 mV/us at x - y leaves tau_boost of it behind: 35.7 ns is 35.7 uV, 0.18 mV at the output
    tau = 2 * 100e-12 / (7 * 800e-6)
    for slope in (1e3, -1e3, 2e3):
        ramp = release(drive=lambda time: slope * np.minimum(time, 0.0))
        result = hm.wake(parameters(), TIMING, ramp)
        # backward steps of 1 ns lag a little more than tau
        assert result.error_at_release == pytest.approx(5 * slope * tau, rel=0.05)


def test_release_during_slewing_slews_on_at_the_read_current():
    # de/dt = -(I / 2C) tanh(k e) with k = A1 g0 / I gives t = tau_read ln(sinh(k e0) / sinh(k e1))
    p = parameters()
    t0 = 0.25e-6 + 0.5e-6
    early = dataclasses.replace(TIMING, t_release=t0 + 0.1e-6)
    result = hm.wake(p, early, QUIET)
    e0 = 0.25 - 0.1e-6 * 80e-6 / (2 * C_LOOP)
    k = 7 * 4e-6 / 0.4e-6
    e1 = 5e-3 / 35
    expected = early.t_release - 0.2e-6 + TAU_READ * math.log(math.sinh(k * e0) / math.sinh(k * e1))
    assert result.gate_error == pytest.approx(e0, rel=1e-9)
    assert result.t_wake == pytest.approx(expected, rel=2e-3)


def test_glide_slews_on_at_the_boost_current():
    # a glide of 0.25 us keeps about 0.25 us of boost current, 0.1 V of slewing at 0.4 V/us
    p = parameters()
    early = dataclasses.replace(TIMING, t_release=0.25e-6 + 0.5e-6 + 0.1e-6)
    at_once = hm.wake(p, early, QUIET).t_wake
    gliding = hm.wake(p, early, release(glide_tau=0.25e-6)).t_wake
    longer = hm.wake(p, early, release(glide_tau=0.5e-6)).t_wake
    rate = 0.4e-6 / (2 * C_LOOP)
    assert at_once - gliding == pytest.approx(0.1 / rate, rel=0.05)
    assert at_once - longer == pytest.approx(0.2 / rate, rel=0.05)


def test_release_before_the_gates_are_up_fails():
    with pytest.raises(ModelError):
        hm.wake(parameters(), dataclasses.replace(TIMING, t_release=0.7e-6), QUIET)


def test_release_must_be_well_formed():
    time = np.array([0.0, 1e-6, 2e-6])
    zeros = np.zeros(3)
    with pytest.raises(ModelError):
        Release(time, zeros, zeros, zeros[:2])
    with pytest.raises(ModelError):
        Release(time, np.array([0.0, np.nan, 0.0]), zeros, zeros)
    with pytest.raises(ModelError):
        Release(time[::-1], zeros, zeros, zeros)
    with pytest.raises(ModelError):
        Release(time + 1e-9, zeros, zeros, zeros)
    with pytest.raises(ModelError):
        Release(time - 3e-6, zeros, zeros, zeros)
    with pytest.raises(ModelError):
        Release(time, zeros, zeros + 1.5, zeros)


def test_low_pass_of_a_step():
    time = np.linspace(0, 20e-9, 2001)
    step = np.where(time > 0, 1.0, 0.0)
    # the first sample ramps the step over 10 ps, which delays it by 5 ps
    assert hm.low_pass(time, step, 2e-9)[1000] == pytest.approx(1 - math.exp(-(10e-9 - 5e-12) / 2e-9), rel=1e-4)
    assert hm.low_pass(time, 3 + 0 * time, 2e-9)[-1] == pytest.approx(3, rel=1e-12)


def test_ota_current_is_g0_small_and_the_tail_large():
    assert hm.ota_current(1e-6, 80e-6, 800e-6) == pytest.approx(0.8e-9, rel=1e-6)
    assert hm.ota_current(-1.0, 80e-6, 800e-6) == pytest.approx(-80e-6, rel=1e-9)


def test_missing_or_garbled_parameter_fails():
    with pytest.raises(ModelError):
        parameters(gms=float("nan"))
    with pytest.raises(ModelError):
        parameters(c_diff="100p")
    with pytest.raises(ModelError):
        parameters(g0_boost=-1e-3)
    with pytest.raises(ModelError):
        parameters(front_sign=0.5)
    values = dataclasses.asdict(parameters())
    del values["t_start"]
    with pytest.raises(TypeError):
        Parameters(**values)


# bench parsing

def test_operating_point_file():
    assert bench.read_op(case("model_op.dat"), ["out_boost"]) == {"out_boost": pytest.approx(2.3473879694e-4)}


@pytest.mark.parametrize("name, vector", [
    ("model_op_garbled.dat", "out_boost"),
    ("model_op_nan.dat", "out_boost"),
    ("model_op.dat", "out_read"),
    ("wrdata_good.dat", "out"),
    ("no_such_file.dat", "out_boost"),
])
def test_operating_point_file_fails_on_bad_input(name, vector):
    with pytest.raises(BenchError):
        bench.read_op(case(name), [vector])


def servo_sweep(path, shape="steered", points=9):
    """A nine-point sweep of x - y as the servo deck writes it: 80 uA of tail, g0 1 mS, 1 mV offset."""
    drive = np.linspace(-0.4, 0.4, points)
    if shape == "steered":
        current = 40e-6 * np.tanh(1e-3 * (drive - 1e-3) / 80e-6)
    else:
        current = 0.5e-3 * (drive - 1e-3)
    with open(path, "w") as handle:
        handle.write(" v-sweep i_out\n")
        for row in zip(drive, current):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return str(path)


def test_servo_transfer_of_a_known_pair(tmp_path):
    g0, i_tail, offset = bench.servo_transfer(servo_sweep(tmp_path / "dc.dat"), case("model_servo_g0.dat"))
    assert g0 == pytest.approx(1e-3)
    assert i_tail == pytest.approx(80e-6, rel=1e-3)
    assert offset == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("shape, points, g0", [
    ("linear", 9, "model_servo_g0.dat"),
    ("steered", 5, "model_servo_g0.dat"),
    ("steered", 9, "model_servo_g0_negative.dat"),
    ("steered", 9, "model_op_garbled.dat"),
])
def test_servo_transfer_fails_on_bad_input(tmp_path, shape, points, g0):
    with pytest.raises(BenchError):
        bench.servo_transfer(servo_sweep(tmp_path / "dc.dat", shape, points), case(g0))


def test_servo_transfer_fails_on_a_garbled_sweep():
    with pytest.raises(BenchError):
        bench.servo_transfer(case("wrdata_nan.dat"), case("model_servo_g0.dat"))


def test_corner_of_a_single_pole():
    frequency = np.logspace(4, 9, 101)
    values = 3 / (1 + 1j * frequency / 20e6)
    assert bench.corner_3db(frequency, values, 1e5) == pytest.approx(20e6 * math.sqrt(1.0023), rel=0.01)
    with pytest.raises(BenchError):
        bench.corner_3db(frequency, 3 + 0 * values, 1e5)


def hold_record(tau=30e-9, t_exit=1.9e-6, out_boost=0.2e-3, end=6e-6, t_release=2.27e-6):
    time = np.arange(0, end, 1e-9)
    wake = np.where(time >= 0.2e-6, 1.8, 0.0)
    boost = np.where((time >= 0.27e-6) & (time < t_release), 1.8, 0.0)
    error = np.where(time < 1.2e-6, 0.0, 5e-3 * np.exp(-(time - t_exit) / tau))
    error = np.where((time >= 1.2e-6) & (time < 1.3e-6), 1.8, error)
    return time, out_boost + error, wake, boost, out_boost


def test_held_settling_of_a_known_exponential():
    time, out, wake, boost, out_boost = hold_record()
    value, _ = bench.settle_time(time, out, wake, boost, out_boost, 5e-3)
    assert value == pytest.approx(1.7e-6, rel=1e-3)
    time, out, wake, boost, out_boost = hold_record(t_exit=1.5e-6)
    value, _ = bench.settle_time(time, 2 * out_boost - out, wake, boost, out_boost, 5e-3)
    assert value == pytest.approx(1.3e-6, rel=1e-3)


def test_held_settling_ignores_the_release():
    # a 10 mV release error after boost falls is the read mode's, not the boosted settling's
    time, out, wake, boost, out_boost = hold_record()
    out = np.where(time > 2.27e-6, out + 10e-3, out)
    value, _ = bench.settle_time(time, out, wake, boost, out_boost, 5e-3)
    assert value == pytest.approx(1.7e-6, rel=1e-3)


def test_held_run_still_outside_at_the_release_has_no_value():
    time, out, wake, boost, out_boost = hold_record(t_release=1.8e-6)
    value, reason = bench.settle_time(time, out, wake, boost, out_boost, 5e-3)
    assert value is None and "still" in reason


def test_held_run_that_never_leaves_the_window_has_no_value():
    time, _, wake, boost, out_boost = hold_record()
    value, reason = bench.settle_time(time, 0 * time, wake, boost, out_boost, 5e-3)
    assert value is None and "no wake-up" in reason


def test_held_run_that_is_garbled_fails():
    time, out, wake, boost, out_boost = hold_record()
    with pytest.raises(MeasureError):
        bench.settle_time(time, out[:-1], wake, boost, out_boost, 5e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, out, 0 * wake, boost, out_boost, 5e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, out, wake, 0 * boost, out_boost, 5e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, np.full_like(time, np.nan), wake, boost, out_boost, 5e-3)


def kicked_record(first, second, t_release=2.27e-6):
    """An output that settles on 0.1 mV, with a spike of first at 5 ns and of second at 50 ns past the release."""
    time = np.arange(0, 3e-6, 1e-9)
    boost = np.where((time >= 0.27e-6) & (time < t_release), 1.8, 0.0)
    out = 0.1e-3 + first * np.exp(-((time - t_release - 5e-9) / 2e-9) ** 2)
    out += second * np.exp(-((time - t_release - 50e-9) / 2e-9) ** 2)
    return time, out, boost


def test_release_error_keeps_the_sign_of_the_largest_error():
    for first, second in ((-1e-3, 0.5e-3), (0.5e-3, -1e-3), (1e-3, -0.5e-3), (-0.5e-3, 1e-3)):
        time, out, boost = kicked_record(first, second)
        largest = first if abs(first) > abs(second) else second
        assert bench.release_error(time, out, boost, 0.1e-3) == pytest.approx(largest, rel=1e-3)


def test_release_error_looks_only_at_the_span():
    # a spike 250 ns past the release is outside the 200 ns span
    time, out, boost = kicked_record(-0.5e-3, 0.0)
    out = out + 2e-3 * np.exp(-((time - 2.27e-6 - 250e-9) / 2e-9) ** 2)
    assert bench.release_error(time, out, boost, 0.1e-3) == pytest.approx(-0.5e-3, rel=1e-3)


def test_release_error_fails_on_bad_input():
    time, out, boost = kicked_record(-1e-3, 0.0)
    with pytest.raises(MeasureError):
        bench.release_error(time, out, 0 * boost, 0.1e-3)
    with pytest.raises(MeasureError):
        bench.release_error(time, out[:-1], boost, 0.1e-3)
    with pytest.raises(MeasureError):
        bench.release_error(time, np.full_like(out, np.nan), boost, 0.1e-3)


def release_columns(t_release=2.27e-6, t_up=1.3e-6, step=-8e-3, tau_cm=15e-6, end=47e-6):
    """A release run as read_release gives it: the common mode comes up, then moves and returns."""
    time = np.concatenate([np.arange(0, t_release, 2e-9), np.arange(t_release, end, 15e-9)])
    gate_cm = np.where(time < t_up, 0.5 * (time > 0.5e-6), 1.8)
    # an early bump, as the element side comes up, before the last rise
    gate_cm = np.where((time > 0.7e-6) & (time < 0.8e-6), 1.75, gate_cm)
    after = time >= t_release
    gate_cm = np.where(after, 1.8 + step * (1 - np.exp(-(time - t_release) / 0.1e-6))
                       * np.exp(-(time - t_release) / tau_cm), gate_cm)
    return {"time": time, "gate_cm": gate_cm, "gate_diff": 0 * time + 0.25, "xy": 0 * time,
            "servo_current": np.where(after, 10e-6 + 600e-6 * np.exp(-(time - t_release) / 0.25e-6), 610e-6)}


def test_release_figures_of_a_known_move():
    peak = bench.release_figures(release_columns(), bench.timing(100))
    assert peak == pytest.approx(-8e-3 * 0.9607, rel=0.005)
    peak = bench.release_figures(release_columns(step=4e-3), bench.timing(100))
    assert peak == pytest.approx(4e-3 * 0.9607, rel=0.005)


def slewing_columns(v_gate=0.25, rate=0.4e6, t_slew=1.0e-6):
    """g1 - g2 slewing from zero at t_slew to v_gate at rate, then held."""
    columns = release_columns()
    ramp = np.clip((columns["time"] - t_slew) * rate, 0.0, abs(v_gate))
    columns["gate_diff"] = math.copysign(1.0, v_gate) * ramp
    return columns


def test_slew_start_of_a_known_ramp():
    t = bench.timing(100)
    for v_gate in (0.25, -0.25):
        assert bench.slew_start(slewing_columns(v_gate), t, v_gate, 0.4e6) == pytest.approx(0.73e-6, abs=2e-9)
    # a slew twice as fast through the same half-way point starts 0.16 us later
    columns = slewing_columns(rate=0.8e6, t_slew=1.156e-6)
    assert bench.slew_start(columns, t, 0.25, 0.8e6) == pytest.approx(0.886e-6, abs=2e-9)


def test_slew_start_fails_without_a_slew():
    t = bench.timing(100)
    with pytest.raises(BenchError):
        bench.slew_start(slewing_columns(t_slew=3e-6), t, 0.25, 0.4e6)
    with pytest.raises(BenchError):
        bench.slew_start(slewing_columns(), t, 0.25, 0.1e6)


def test_release_figures_without_a_return_fail():
    with pytest.raises(BenchError):
        bench.release_figures(release_columns(tau_cm=1e-3), bench.timing(100))


def test_release_figures_accept_a_return_to_a_new_level():
    # the common mode settles 1 mV off its boost value, with 15 us, over a 44.73 us run
    columns = release_columns()
    after = columns["time"] >= 2.27e-6
    columns["gate_cm"] = np.where(after, columns["gate_cm"] + 1e-3 * (1 - np.exp(-(columns["time"] - 2.27e-6) / 0.1e-6)),
                                  columns["gate_cm"])
    peak = bench.release_figures(columns, bench.timing(100))
    assert peak < -6e-3


def test_glide_share_of_a_known_fall():
    time = np.linspace(-1e-6, 20e-6, 2101)
    current = np.where(time < 0, 610e-6, 10e-6 + 600e-6 * np.exp(-time / 0.25e-6))
    share = bench.glide_share(time, current)
    assert share[0] == 1 and share[100] == pytest.approx(1, rel=1e-6)
    assert share[125] == pytest.approx(math.exp(-1), rel=1e-3)
    assert share[-1] == pytest.approx(0, abs=1e-9)
    with pytest.raises(BenchError):
        bench.glide_share(time, 620e-6 - current)


def test_kick_charge_of_a_gate_step():
    # g1 - g2 moves 20 uV with the servo's input at its offset: 2 fC on 100 pF, held after 1 us
    p = parameters()
    time = np.linspace(0, 3e-6, 3001)
    for step in (-20e-6, 20e-6, 40e-6):
        gate_diff = 0.25 + step * (time > 10e-9) + step * (time > 2e-6)
        charge = bench.kick_charge(time, gate_diff, 0 * time, 0 * time, p)
        assert charge[500] == pytest.approx(step * 100e-12, rel=1e-9)
        assert charge[-1] == charge[500]


def test_kick_charge_is_zero_before_the_release():
    p = parameters()
    time = np.concatenate([np.linspace(-1e-6, 0, 1001)[:-1], np.linspace(0, 2e-6, 2001)])
    gate_diff = 0.25 + 20e-6 * (time > 10e-9) - 50e-6 * (time < -0.5e-6)
    charge = bench.kick_charge(time, gate_diff, 0 * time, 0 * time, p)
    assert np.all(charge[time < 0] == 0)
    assert charge[-1] == pytest.approx(2e-15, rel=1e-9)
    with pytest.raises(BenchError):
        bench.kick_charge(time[time < 0], gate_diff[time < 0], 0 * time[time < 0], 0 * time[time < 0], p)


def test_kick_charge_takes_out_the_servo_current():
    # 1 mV at the read-mode servo's input pushes 4 nA, half of it into g1 - g2 times C, so the gates
    # rise 20 uV a us (front_sign -1); a gate rise at exactly that rate leaves no kick
    p = parameters()
    time = np.linspace(0, 3e-6, 3001)
    rate = 4e-9 / 2 / 100e-12
    charge = bench.kick_charge(time, 0.25 + rate * time, 0 * time + 1e-3, 0 * time, p)
    assert np.max(np.abs(charge)) < 1e-3 * 100e-12 * rate * 1e-6
    charge = bench.kick_charge(time, 0.25 + 0 * time, 0 * time + 1e-3, 0 * time, p)
    assert charge[1000] == pytest.approx(-2e-9 * 1e-6 * 0.999, rel=2e-3)
    assert charge[-1] == charge[1000]


def test_release_moves_take_the_gate_difference_out_of_x_minus_y():
    p = parameters()
    columns = release_columns()
    after = columns["time"] >= 2.27e-6
    # 10 uV more on g1 - g2 gives -70 uV at x - y, so a drive of 0.1 mV shows as 30 uV
    columns["gate_diff"] = np.where(after, 0.25001, 0.25)
    columns["xy"] = np.where(after, 30e-6, 0.0)
    release = bench.release_moves(columns, p, 2.27e-6)
    assert release.time[0] == pytest.approx(0.27e-6 - 2.27e-6, abs=3e-9)
    assert np.count_nonzero(release.time == 0) == 1
    assert release.drive[release.time < 0][-1] == pytest.approx(0, abs=1e-12)
    assert release.drive[-1] == pytest.approx(100e-6, rel=1e-6)
    assert release.glide[release.time == 0][0] == pytest.approx(1, rel=1e-3)
    shifted = bench.release_moves(columns, p, 2.27e-6, glide=release, kick=release)
    assert shifted.kick[-1] == release.kick[-1]


def test_from_release_puts_a_sample_on_the_release():
    columns = release_columns()
    moved = bench.from_release(columns, 2.2701e-6)
    at_release = np.nonzero(moved["time"] == 0)[0]
    assert len(at_release) == 1
    assert len(moved["time"]) == len(columns["time"]) + 1
    assert np.all(np.diff(moved["time"]) > 0)
    assert moved["servo_current"][at_release[0]] == pytest.approx(610e-6, rel=1e-3)


def test_release_moves_fail_on_a_run_that_misses_the_release():
    with pytest.raises(BenchError):
        bench.release_moves(release_columns(end=2e-6, t_release=2.5e-6), parameters(), 2.5e-6)


def test_release_run_that_is_garbled_fails():
    with pytest.raises(BenchError):
        bench.read_release(case("wrdata_nan.dat"))
    with pytest.raises(BenchError):
        bench.read_release(case("no_such_file.dat"))


def test_input_stage_roles_of_an_extracted_netlist():
    with open(case("input_stage_extracted.spice")) as handle:
        roles = bench.input_stage_roles(handle.read())
    assert roles["x4"] == "input pair M1, M2"
    assert roles["x0"] == "cascodes M3, M4"
    assert roles["x1"] == "stage sinks" and roles["x6"] == "stage sinks"
    assert roles["x3"] == "injection sources" and roles["x7"] == "injection sources"
    assert roles["x5"] == "loads R_L"
    assert roles["x2"] == "input stage, other"
    assert bench.noise_group("xinput.x4", roles) == "input pair M1, M2"
    assert bench.noise_group("xelement.xmtop", roles) == "element bias"
    assert bench.noise_group("xmid.xcore.xmpa", roles) == "midpoint reference"
    assert bench.noise_group("rflex_p", roles) == "fixture"


def cells_text():
    text = ""
    for cell in ("bias_gen", "bias_filter", "element_bias", "input_bias", "input_stage", "servo_ota",
                 "second_stage", "level_shift", "midpoint_core", "midpoint_ref"):
        with open(os.path.join(ROOT, "netlist", f"{cell}.spice")) as handle:
            text += handle.read()
    return text


def test_loop_capacitors_are_read_from_the_servo():
    lines = bench.mim_lines(cells_text(), "servo_ota", {"g1", "g2"})
    units = {words[0].lower(): int(words[-1].split("=")[1]) for words in lines}
    assert units["xcdiff1"] + units["xcdiff2"] == 55
    with pytest.raises(BenchError):
        bench.mim_lines(cells_text(), "servo_ota", {"nokit"})


def test_wire_loads_come_from_the_channel_top():
    with open(bench.TOP) as handle:
        values = bench.wire_values(handle.read())
    assert values["x"] == "60f" and values["inp"] == "150f"
    with pytest.raises(BenchError):
        bench.wire_values(".subckt hoist_channel a b\nCwire_x x vss\n.ends\n")
    with pytest.raises(BenchError):
        bench.wire_values(".subckt hoist_channel a b\n.ends\n")


def test_values_include_sets_each_number_for_the_circuit_and_the_control_block():
    text = bench.values_text("corner.spice", "cells.spice", {"x": "60f"}, {"t_release": 2.27e-6})
    lines = text.splitlines()
    assert ".include corner.spice" in lines and ".include cells.spice" in lines
    assert ".param cwire_x = 60f" in lines
    assert ".param t_release = 2.27e-06" in lines and ".csparam t_release = 2.27e-06" in lines


def test_every_deck_reads_the_values_include_and_writes_its_data():
    for deck in ("front", "second", "servo", "caps", "release", "hold", "short"):
        with open(os.path.join(bench.DECKS, f"{deck}.sp")) as handle:
            lines = handle.read().splitlines()
        assert lines[0].startswith("Hoist model bench: ")
        assert ".include values.spice" in lines
        assert any(line.startswith("wrdata ") for line in lines)
        assert lines[-1] == ".end"


@pytest.mark.parametrize("name, status, found", [
    ("model_fallback.log", 0, "transient"),
    ("model_error.log", 0, "no such vector"),
    ("model_clean.log", 1, "exited with 1"),
])
def test_deck_failure_names_the_cause(name, status, found):
    with open(case(name)) as handle:
        assert found in bench.deck_failure(status, handle.read())


def test_deck_failure_passes_a_clean_run():
    with open(case("model_clean.log")) as handle:
        assert bench.deck_failure(0, handle.read()) is None


def test_a_run_that_fell_back_fails_and_names_its_deck(monkeypatch, tmp_path):
    with open(case("model_fallback.log")) as handle:
        log = handle.read()
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: subprocess_result(0, log))
    with pytest.raises(BenchError, match=r"release\.sp \(release_short\).*transient"):
        bench.run(str(tmp_path), "release_short", "release", "* values\n")
    assert (tmp_path / "release_short" / "release_short.log").read_text() == log


def subprocess_result(status, log):
    return type("Result", (), {"returncode": status, "stdout": log, "stderr": ""})()


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_DIG"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_percent_error():
    assert bench.percent_error(2.2e-6, 2.0e-6) == pytest.approx(10.0)
    assert bench.percent_error(1.8e-6, 2.0e-6) == pytest.approx(10.0)
    assert bench.percent_error(-0.9e-3, -1.0e-3) == pytest.approx(10.0)
    # a kick of the wrong sign is a large error, however close its size
    assert bench.percent_error(1.0e-3, -1.0e-3) == pytest.approx(200.0)
    with pytest.raises(BenchError):
        bench.percent_error(1e-3, 0.0)


def test_sequencer_timing():
    t = bench.timing(bench.HOLD_CYCLES)
    assert t.t_enable - t.t_request == pytest.approx(70e-9)
    assert t.t_release - t.t_enable == pytest.approx(bench.HOLD_CYCLES * 20e-9)
    assert bench.timing(54).t_release == pytest.approx(0.27e-6 + 1.08e-6)
    assert bench.SHORT_HOLD_CYCLES < bench.HOLD_CYCLES


def test_noise_table_refers_each_device_to_the_input(monkeypatch):
    # the good summary has rows at 1 and 10 MHz with an output-to-input power ratio of 1000
    monkeypatch.setattr(bench, "NOISE_SWEEP", (1e6, 1e7, 1))
    frequencies, table = bench.noise_table(case("noise_summary_good.dat"), {}, lambda device, roles: device)
    assert list(frequencies) == pytest.approx([1e6, 1e7])
    assert table["xchan.xinput.xm1"][1] == pytest.approx(4e-19, rel=1e-9)
    assert table["xchan.xinput.xm2"][1] == pytest.approx(6e-19, rel=1e-9)
    assert sum(values[1] for values in table.values()) == pytest.approx(1.35e-18, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_summary_garbled.dat", "noise_summary_unsquared.dat", "no_such_file.dat"])
def test_noise_table_fails_on_bad_input(monkeypatch, name):
    monkeypatch.setattr(bench, "NOISE_SWEEP", (1e6, 1e7, 1))
    with pytest.raises(BenchError):
        bench.noise_table(case(name), {}, lambda device, roles: device)


def test_return_time_constant_of_a_known_decay():
    time = np.linspace(0, 60e-6, 600)
    assert bench.return_time_constant(time, 0.7e-3 + 3e-3 * np.exp(-time / 12e-6)) == pytest.approx(12e-6, rel=1e-3)
    assert bench.return_time_constant(time, -0.7e-3 - 3e-3 * np.exp(-time / 30e-6)) == pytest.approx(30e-6, rel=1e-3)


def test_return_time_constant_refuses_a_short_tail():
    with pytest.raises(BenchError):
        bench.return_time_constant(np.linspace(0, 1e-6, 5), np.ones(5))
