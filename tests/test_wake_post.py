import math
import re
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wake_post  # noqa: E402
from measure import CLOCK_PERIOD, HOLD_CYCLES  # noqa: E402
from post_runs import EDGE, figures, ramp, run_post  # noqa: E402

T_REQUEST, T_ENABLE, T_TONE, T_END = 0.2e-6, 0.2709e-6, 5e-6, 7e-6
T_RELEASE = T_ENABLE + HOLD_CYCLES * CLOCK_PERIOD - 0.4e-9



def write_run(folder, release=T_RELEASE, en_read=1.8, boost_read=1e-6, dir_read=1e-6, dir_flip=None, out_read=0.2e-3,
              settle=3e-3):
    time = np.arange(0, T_END, 0.5e-9)
    wake = ramp(time, T_REQUEST)
    en = ramp(time, T_ENABLE)
    direction = np.full_like(time, dir_read)
    if dir_flip is not None:
        direction = np.where(time >= dir_flip, 1.8 - dir_read, dir_read)
    boost = ramp(time, T_ENABLE) - ramp(time, release)
    sig = np.where(time >= T_TONE, 0.5e-3 * np.sin(2 * math.pi * 10e6 * (time - T_TONE)), 0.0)
    error = np.where(time < release, 0.0, settle * np.exp(-(time - release) / 0.3e-6))
    out = out_read + error + 30 * sig

    with open(folder / "wake_tran.dat", "w") as handle:
        handle.write(" time out wake en boost dir clock sig\n")
        for row in zip(time, out, wake, en, boost, direction, 0 * time, sig):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    with open(folder / "wake_read.dat", "w") as handle:
        handle.write(" vdd_supply en_read boost_read dir_read out_read\n")
        handle.write(f" 3.3 {en_read:.10e} {boost_read:.10e} {dir_read:.10e} {out_read:.10e}\n")



def run(folder, monkeypatch, capsys):
    return run_post(wake_post.main, folder, monkeypatch, capsys)


def test_figures_of_a_known_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output
    values = figures(output)
    assert values["t_en_rise_us"] == pytest.approx((T_ENABLE + EDGE / 2) * 1e6, abs=5e-4)
    assert values["t_boost_fall_us"] == pytest.approx((T_RELEASE + EDGE / 2) * 1e6, abs=5e-4)
    assert values["release_error_mv"] == pytest.approx(3.0, rel=0.02)
    assert values["t_wake_us"] == pytest.approx((T_RELEASE - T_REQUEST) * 1e6, abs=0.01)
    assert values["read_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.05)


def test_early_release_fails(tmp_path, monkeypatch, capsys):
    # sixteen clock periods short, as a hold counter that skips counts gives
    write_run(tmp_path, release=T_ENABLE + (HOLD_CYCLES - 16) * CLOCK_PERIOD)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "held" in output


def test_read_mode_op_with_boost_high_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, boost_read=1.8)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "read-mode op" in output


def test_reversed_run_passes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, dir_read=1.8)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output


def test_direction_that_changes_after_the_enable_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, dir_flip=1e-6)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "dir is at" in output


def test_direction_loaded_wrong_at_the_enable_fails(tmp_path, monkeypatch, capsys):
    # the op in dir = 1 but the run low from the start, as a sequencer that loads a stale direction
    write_run(tmp_path, dir_read=1.8, dir_flip=0.0)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "dir is at" in output


def test_read_mode_op_with_dir_between_levels_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, dir_read=0.9)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "read-mode op" in output


def test_read_mode_op_with_en_low_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, en_read=0.2)
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    os.remove(tmp_path / "wake_tran.dat")
    code, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_benches_hold_boost_for_the_default_hold():
    for name in ("wake.sp", "wake_pulsed.sp", "dir_change.sp"):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            held = re.findall(r"^\.param hold_cycles = (\d+)$", handle.read(), re.MULTILINE)
        assert held == [str(HOLD_CYCLES)], name

    with open(os.path.join(ROOT, "benches", "sequencer.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    pins = re.search(r"^xsequencer (.*) wake_sequencer$", text, re.MULTILINE).group(1).split()
    # vccd vss clk rst_n wake dir, then hold_cycles from its highest bit
    bits = pins[6:14]
    assert set(bits) <= {"vccd", "vss"}
    assert int("".join("1" if bit == "vccd" else "0" for bit in bits), 2) == HOLD_CYCLES
