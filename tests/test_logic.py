import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

from logic import LogError, parse_log  # noqa: E402

CASES = os.path.join(HERE, "cases")
BENCH = "wake_sequencer_tb"


def case(name):
    return os.path.join(CASES, name)


def variant(tmp_path, name, old, new):
    with open(case(name)) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "variant.log"
    path.write_text(text.replace(old, new))
    return str(path)


def test_good_log():
    assert parse_log(case("logic_good.log"), BENCH) == (504494, 0)


def test_log_with_failures():
    assert parse_log(case("logic_failures.log"), BENCH) == (504434, 1967)


def test_truncated_log_fails():
    with pytest.raises(LogError, match="did not run to its end"):
        parse_log(case("logic_truncated.log"), BENCH)


def test_garbled_count_fails():
    with pytest.raises(LogError, match="unparsed line"):
        parse_log(case("logic_garbled.log"), BENCH)


def test_missing_log_fails():
    with pytest.raises(LogError, match="cannot read"):
        parse_log(case("logic_absent.log"), BENCH)


def test_empty_log_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("")
    with pytest.raises(LogError):
        parse_log(str(path), BENCH)


def test_other_bench_end_fails():
    with pytest.raises(LogError, match="expected wake_sequencer_reset_tb"):
        parse_log(case("logic_good.log"), "wake_sequencer_reset_tb")


def test_missing_failure_count_fails(tmp_path):
    with pytest.raises(LogError, match="no failures"):
        parse_log(variant(tmp_path, "logic_good.log", "failures = 0\n", ""), BENCH)


def test_zero_checks_fail(tmp_path):
    with pytest.raises(LogError, match="no checks"):
        parse_log(variant(tmp_path, "logic_good.log", "checks = 504494", "checks = 0"), BENCH)


def test_fail_lines_need_a_failure_count(tmp_path):
    with pytest.raises(LogError, match="FAIL lines"):
        parse_log(variant(tmp_path, "logic_failures.log", "failures = 1967", "failures = 0"), BENCH)
    with pytest.raises(LogError, match="FAIL lines"):
        parse_log(variant(tmp_path, "logic_failures.log", "failures = 1967", "failures = 7"), BENCH)


def test_count_after_end_fails(tmp_path):
    path = variant(tmp_path, "logic_good.log", "end of bench wake_sequencer_tb\n",
                   "end of bench wake_sequencer_tb\nfailures = 0\n")
    with pytest.raises(LogError, match="after the end marker"):
        parse_log(path, BENCH)


def test_watchdog_stop_fails(tmp_path):
    path = variant(tmp_path, "logic_truncated.log", "FAIL at 2260", "watchdog: the bench did not reach its end\nFAIL at 2260")
    with pytest.raises(LogError):
        parse_log(path, BENCH)


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    import logic

    broken = tmp_path / "broken.sv"
    broken.write_text("module wake_sequencer_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", {"wake_sequencer_tb": [str(broken)]})
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out
