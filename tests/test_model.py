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
from hoist_model import ModelError, Parameters, Timing  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")
TIMING = Timing(t_request=0.2e-6, t_enable=0.25e-6, t_release=2.25e-6, window=5e-3)
QUIET_CM = (np.array([0.0, 50e-6]), np.array([0.0, 0.0]))


def case(name):
    return os.path.join(CASES, name)


def parameters(**changes):
    """A channel near the architecture's numbers: 2/gms = 30 ohm, R_L = 245 ohm, so A1 = 7."""
    values = dict(gms=2 / 30, r_l=245.0, f_in=300e6, c_x=1e-12, front_sign=-1.0, a2=5.0, f_out=100e6,
                  c_diff=100e-12, c_cm=0.0, g0_read=4e-6, g0_boost=800e-6, i_tail_read=0.4e-6,
                  i_tail_boost=80e-6, offset_read=0.0, offset_boost=0.0, v_gate=0.25, t_start=0.5e-6,
                  cm_gain=0.0)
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

def test_slew_gives_each_gate_half_the_tail():
    # 100 pF over 0.2 V with 80 uA of tail: 0.5 us, not 0.25 us
    assert hm.slew_time(100e-12, 0.2, 80e-6) == pytest.approx(0.5e-6, rel=1e-12)
    assert hm.slew_time(100e-12, -0.1, 80e-6) == 0


def test_settling_of_a_known_tau():
    p = parameters()
    result = hm.wake(p, QUIET_CM, TIMING)
    tau = 2 * 100e-12 / (7 * 800e-6)
    error_slew = 80e-6 / (800e-6 * 7)
    t_slew = 100e-12 * (0.25 - error_slew) / 40e-6
    expected = 0.25e-6 + 0.5e-6 + t_slew + tau * math.log(error_slew * 35 / 5e-3) - 0.2e-6
    assert result.tau_boost == pytest.approx(tau, rel=1e-12)
    assert result.t_settle == pytest.approx(expected, rel=1e-9)
    assert result.t_wake == pytest.approx(2.05e-6, rel=1e-12)


def test_settling_catches_a_halved_g0():
    fast = hm.wake(parameters(), QUIET_CM, TIMING).t_settle
    slow = hm.wake(parameters(g0_boost=400e-6), QUIET_CM, TIMING).t_settle
    assert slow > 1.05 * fast


def test_minimum_hold_is_the_settling_time_in_clock_periods():
    # with no offset shift the output stays in the window once the residual is under 5 mV
    p = parameters()
    settle = hm.wake(p, QUIET_CM, TIMING).t_settle
    expected = math.ceil((settle + 0.2e-6 - 0.25e-6) / 20e-9)
    assert hm.minimum_hold(p, QUIET_CM, TIMING) == expected
    assert 50 < expected < 100


def test_minimum_hold_catches_a_halved_g0():
    fast = hm.minimum_hold(parameters(), QUIET_CM, TIMING)
    slow = hm.minimum_hold(parameters(g0_boost=400e-6), QUIET_CM, TIMING)
    assert slow > fast + 3


def test_minimum_hold_of_a_step_that_never_fits_has_no_value():
    # a 10 mV release step leaves the window whatever the hold
    assert hm.minimum_hold(parameters(offset_boost=2e-3), QUIET_CM, TIMING) is None


def test_release_step_decays_with_the_read_loop():
    # 2 mV of servo offset shift times A2 = 5 is a 10 mV step, out after tau_read ln 2
    tau_read = 2 * 100e-12 / (7 * 4e-6)
    for sign in (1, -1):
        result = hm.wake(parameters(offset_boost=sign * 2e-3), QUIET_CM, TIMING, step=1e-9)
        assert result.release_step == pytest.approx(sign * 10e-3, rel=1e-6)
        assert result.t_wake == pytest.approx(2.05e-6 + tau_read * math.log(2), rel=1e-4)


def test_release_step_that_never_settles_fails():
    with pytest.raises(ModelError):
        hm.wake(parameters(offset_boost=2e-3, g0_read=1e-9), QUIET_CM, TIMING)


def test_high_pass_of_a_step_and_of_an_exponential():
    time = np.linspace(0, 20e-6, 2001)
    step = np.where(time > 0, 1.0, 0.0)
    assert hm.high_pass(time, step, 2e-6)[-1] == pytest.approx(math.exp(-10), abs=1e-6)
    # the first sample ramps the step over 10 ns, which delays it by 5 ns
    assert hm.high_pass(time, step, 2e-6)[200] == pytest.approx(math.exp(-(2e-6 - 5e-9) / 2e-6), rel=1e-4)

    # a step that returns with 10 us, through the 2 us high pass
    a, b = 1 / 2e-6, 1 / 10e-6
    time = np.concatenate([[0.0], np.linspace(1e-12, 20e-6, 4001)])
    move = np.where(time > 0, np.exp(-b * time), 0.0)
    expected = (a * math.exp(-a * 5e-6) - b * math.exp(-b * 5e-6)) / (a - b)
    assert hm.high_pass(time, move, 2e-6)[1001] == pytest.approx(expected, rel=1e-3)


def test_common_mode_move_reaches_the_output():
    # 10 mV that returns with 20 us, through cm_gain 0.1 and A2 = 5: 5 mV at the release
    time = np.concatenate([[0.0], np.linspace(1e-9, 100e-6, 20001)])
    move = (time, np.where(time > 0, -10e-3 * np.exp(-time / 20e-6), 0.0))
    quiet = hm.wake(parameters(), QUIET_CM, TIMING)
    moved = hm.wake(parameters(cm_gain=0.2), move, TIMING)
    assert quiet.t_wake == pytest.approx(2.05e-6)
    assert moved.t_wake > 2.1e-6
    with pytest.raises(ModelError):
        hm.wake(parameters(), (time[::-1], move[1]), TIMING)
    with pytest.raises(ModelError):
        hm.wake(parameters(), (time, np.full_like(time, np.nan)), TIMING)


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
    del values["cm_gain"]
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


def held_record(tau=30e-9, t_exit=1.9e-6, out_boost=0.2e-3, end=6e-6):
    time = np.arange(0, end, 1e-9)
    wake = np.where(time >= 0.2e-6, 1.8, 0.0)
    error = np.where(time < 1.2e-6, 0.0, 5e-3 * np.exp(-(time - t_exit) / tau))
    error = np.where((time >= 1.2e-6) & (time < 1.3e-6), 1.8, error)
    return time, out_boost + error, wake, out_boost


def test_held_settling_of_a_known_exponential():
    time, out, wake, out_boost = held_record()
    value, _ = bench.settle_time(time, out, wake, out_boost, 5e-3)
    assert value == pytest.approx(1.7e-6, rel=1e-3)
    time, out, wake, out_boost = held_record(t_exit=1.5e-6)
    value, _ = bench.settle_time(time, 2 * out_boost - out, wake, out_boost, 5e-3)
    assert value == pytest.approx(1.3e-6, rel=1e-3)


def test_held_run_still_outside_has_no_value():
    time, out, wake, out_boost = held_record()
    value, reason = bench.settle_time(time, out + 0.1, wake, out_boost, 5e-3)
    assert value is None and "still" in reason


def test_held_run_that_never_leaves_the_window_has_no_value():
    time, _, wake, out_boost = held_record()
    value, reason = bench.settle_time(time, 0 * time, wake, out_boost, 5e-3)
    assert value is None and "no wake-up" in reason


def test_held_run_that_is_garbled_fails():
    time, out, wake, out_boost = held_record()
    with pytest.raises(MeasureError):
        bench.settle_time(time, out[:-1], wake, out_boost, 5e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, out, 0 * wake, out_boost, 5e-3)
    with pytest.raises(MeasureError):
        bench.settle_time(time, np.full_like(time, np.nan), wake, out_boost, 5e-3)


def release_record(path, step=-8e-3, tau_cm=15e-6, t_up=1.3e-6):
    time = np.concatenate([np.arange(0, 2.25e-6, 2e-9), np.arange(2.25e-6, 47e-6, 15e-9)])
    gate_cm = np.where(time < t_up, 0.5 * (time > 0.5e-6), 1.8)
    # an early bump, as the element side comes up, before the last rise
    gate_cm = np.where((time > 0.7e-6) & (time < 0.8e-6), 1.75, gate_cm)
    after = time >= 2.25e-6
    gate_cm = np.where(after, 1.8 + step * (1 - np.exp(-(time - 2.25e-6) / 0.1e-6))
                       * np.exp(-(time - 2.25e-6) / tau_cm), gate_cm)
    with open(path, "w") as handle:
        handle.write(" time gate_cm element\n")
        for row in zip(time, gate_cm, 0 * time + 5.5e-3):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_release_figures_of_a_known_move(tmp_path):
    path = tmp_path / "release.dat"
    release_record(path)
    t_start, (time, deviation), peak = bench.release_figures(str(path))
    assert t_start == pytest.approx(1.3e-6 - 0.25e-6, abs=3e-9)
    assert time[0] == pytest.approx(0, abs=1e-12)
    assert deviation[0] == pytest.approx(0, abs=1e-9)
    assert peak == pytest.approx(-8e-3 * 0.9607, rel=0.005)
    index = np.searchsorted(time, 15e-6)
    assert deviation[index] == pytest.approx(-8e-3 * math.exp(-time[index] / 15e-6), rel=1e-3)


def test_release_figures_without_a_return_fail(tmp_path):
    path = tmp_path / "release.dat"
    release_record(path, tau_cm=1e-3)
    with pytest.raises(BenchError):
        bench.release_figures(str(path))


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


def test_block_decks_place_the_servo_by_its_own_ports(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text())
    decks = bench.Decks("header.spice", str(cells), 3.3, 1.8)
    release = decks.release()
    assert "xservo vdd vss x y g1 g2 g1 g2 vcm ibn_ota en_hv en_hv_b boost_hv boost_hv_b servo_ota" in release
    assert "xmid vdd vss en_hv en_hv_b boost_hv boost_hv_b vcm midpoint_ref" in release
    servo = decks.servo(2.8, 1.8, 0.22)
    assert "Vg1 g1_hold 0 1.91" in servo
    assert "Vboost_hv boost_hv 0 3.3" in servo


def test_loop_capacitors_are_read_from_the_servo():
    lines = bench.mim_lines(cells_text(), "servo_ota", {"g1", "g2"})
    units = {words[0].lower(): int(words[-1].split("=")[1]) for words in lines}
    assert units["xcdiff1"] + units["xcdiff2"] == 55
    with pytest.raises(BenchError):
        bench.mim_lines(cells_text(), "servo_ota", {"nokit"})


def test_bench_needs_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_DIG"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2


def test_percent_error():
    assert bench.percent_error(2.2e-6, 2.0e-6) == pytest.approx(10.0)
    assert bench.percent_error(1.8e-6, 2.0e-6) == pytest.approx(10.0)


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


def test_release_figures_accept_a_return_to_a_new_level(tmp_path):
    # the common mode settles 1 mV off its boost value, with 15 us, over a 44.75 us run
    path = tmp_path / "release.dat"
    release_record(path, step=-8e-3, tau_cm=15e-6)
    time = np.loadtxt(path, skiprows=1)
    time[:, 1] = np.where(time[:, 0] >= 2.25e-6, time[:, 1] + 1e-3 * (1 - np.exp(-(time[:, 0] - 2.25e-6) / 0.1e-6)),
                          time[:, 1])
    np.savetxt(path, time, header="time gate_cm element", comments=" ")
    _, (_, deviation), peak = bench.release_figures(str(path))
    assert deviation[-1] == pytest.approx(1e-3 - 8e-3 * math.exp(-44.75 / 15), rel=0.05)
    assert peak < -6e-3


def test_return_time_constant_of_a_known_decay():
    time = np.linspace(0, 60e-6, 600)
    assert bench.return_time_constant(time, 0.7e-3 + 3e-3 * np.exp(-time / 12e-6)) == pytest.approx(12e-6, rel=1e-3)
    assert bench.return_time_constant(time, -0.7e-3 - 3e-3 * np.exp(-time / 30e-6)) == pytest.approx(30e-6, rel=1e-3)


def test_return_time_constant_refuses_a_short_tail():
    with pytest.raises(BenchError):
        bench.return_time_constant(np.linspace(0, 1e-6, 5), np.ones(5))
