import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dir_change_post  # noqa: E402
from post_runs import EDGE, figures, ramp, run_post  # noqa: E402
from measure import CLOCK_PERIOD, HOLD_CYCLES, MeasureError, held_current  # noqa: E402

T_REQUEST, T_CHANGE, T_TONE, T_END = 0.2e-6, 0.25e-6, 6e-6, 8e-6
T_RELEASE = T_CHANGE + HOLD_CYCLES * CLOCK_PERIOD



def write_run(folder, start_dir=0, release=T_RELEASE, held=5.5e-3, settle=3e-3, late=0.0, boost_read=1e-6):
    """A direction change from start_dir: the element current ramps to the new direction, the output
    settles exponentially from the release, and an optional late excursion follows at 4 us."""
    time = np.arange(0, T_END, 0.5e-9)
    up = ramp(time, T_REQUEST)
    request = 1.8 - up if start_dir else up
    boost = ramp(time, T_CHANGE) - ramp(time, release)
    # the newly selected pair ramps up over 0.3 us and the old pair down
    rise = np.clip((time - T_CHANGE) / 0.3e-6, 0, 1)
    new_on, old_on = held * rise, 5.5e-3 * (1 - rise)
    top_p, bottom_n = (old_on, old_on) if start_dir == 0 else (new_on, new_on)
    top_n, bottom_p = (new_on, new_on) if start_dir == 0 else (old_on, old_on)
    # the new top lags the new bottom a little, so the lesser of the two is the top
    if start_dir == 0:
        top_n = top_n * 0.98
    else:
        top_p = top_p * 0.98
    sig = np.where(time >= T_TONE, 0.5e-3 * np.sin(2 * math.pi * 10e6 * (time - T_TONE)), 0.0)
    error = np.where(time < release, 0.0, settle * np.exp(-(time - release) / 0.3e-6))
    error += late * np.exp(-((time - 4e-6) / 0.2e-6) ** 2)
    out_read = -0.4e-3
    out = out_read + error + 30 * sig
    with open(folder / "dir_tran.dat", "w") as handle:
        handle.write(" time out request boost top_p top_n bottom_p bottom_n sig\n")
        for row in zip(time, out, request, boost, top_p, top_n, bottom_p, bottom_n, sig):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    with open(folder / "dir_read.dat", "w") as handle:
        handle.write(" dir_read boost_read out_read\n")
        handle.write(f" {0.0 if start_dir else 1.8:.10e} {boost_read:.10e} {out_read:.10e}\n")



def run(folder, monkeypatch, capsys):
    return run_post(dir_change_post.main, folder, monkeypatch, capsys)


@pytest.mark.parametrize("start_dir", [0, 1])
def test_figures_of_a_known_run_in_both_directions(tmp_path, monkeypatch, capsys, start_dir):
    write_run(tmp_path, start_dir=start_dir)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output
    values = figures(output)
    assert values["t_boost_fall_us"] == pytest.approx((T_RELEASE + EDGE / 2) * 1e6, abs=5e-4)
    assert values["release_error_mv"] == pytest.approx(3.0, rel=0.02)
    assert values["t_dir_us"] == pytest.approx((T_RELEASE - T_REQUEST) * 1e6, abs=0.01)
    assert values["i_held_ma"] == pytest.approx(5.5 * 0.98, rel=1e-3)
    assert values["read_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.05)


def test_late_excursion_sets_the_time(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, late=8e-3)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output
    assert figures(output)["t_dir_us"] > 4.0 - T_REQUEST * 1e6


@pytest.mark.parametrize("start_dir", [0, 1])
def test_collapsed_sources_give_a_small_figure(tmp_path, monkeypatch, capsys, start_dir):
    write_run(tmp_path, start_dir=start_dir, held=0.2e-3)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0, output
    assert figures(output)["i_held_ma"] == pytest.approx(0.2 * 0.98, rel=1e-2)


def test_short_hold_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, release=T_CHANGE + (HOLD_CYCLES // 2) * CLOCK_PERIOD)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "held" in output


def test_read_mode_op_with_boost_high_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, boost_read=1.8)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "read-mode op" in output


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    os.remove(tmp_path / "dir_tran.dat")
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cannot read" in output


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    with open(tmp_path / "dir_tran.dat", "a") as handle:
        handle.write(" 9e-6 nan 0 0 0 0 0 0 0\n")
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_held_current_takes_the_least_over_the_last_span():
    time = np.linspace(0, 4e-6, 4001)
    boost = np.where((time > 1e-6) & (time < 3.5e-6), 1.8, 0.0)
    # 6 mA with a dip to 4 mA late in the hold, and a deeper dip before the judged span
    current = np.full_like(time, 6e-3)
    current[(time > 1.2e-6) & (time < 1.3e-6)] = 1e-3
    current[(time > 3.0e-6) & (time < 3.1e-6)] = 4e-3
    assert held_current(time, current, boost, 1e-6) == pytest.approx(4e-3)
    # the span reaches back to the deeper dip
    assert held_current(time, current, boost, 2.4e-6) == pytest.approx(1e-3)


def test_held_current_refuses_a_short_hold():
    time = np.linspace(0, 4e-6, 4001)
    boost = np.where((time > 1e-6) & (time < 1.5e-6), 1.8, 0.0)
    with pytest.raises(MeasureError):
        held_current(time, np.ones_like(time), boost, 1e-6)
