import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))

from run import FlowError, antenna_violations, corner_slack, route_violations  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def load(name):
    with open(case(name)) as handle:
        return handle.read()


def test_corner_slack_takes_the_gating_hold():
    worst, groups = corner_slack(load("sta_fast.log"))
    assert worst == pytest.approx(0.118)
    assert groups[("min", "gated clock")] == pytest.approx(0.118)
    assert groups[("min", "clk")] == pytest.approx(0.130)
    assert groups[("max", "clk")] == pytest.approx(8.918)
    assert groups[("max", "asynchronous")] == pytest.approx(15.813)


def test_corner_slack_keeps_the_sign_of_a_violation():
    worst, groups = corner_slack(load("sta_violated.log"))
    assert worst == pytest.approx(-0.132)
    assert groups[("min", "clk")] == pytest.approx(-0.120)


def test_worst_of_setup_and_hold_in_either_order():
    text = load("sta_fast.log")
    swapped = (text.replace("worst slack max 8.918", "worst slack max 0.050")
                   .replace("8.918 (MET)", "0.050 (MET)")
                   .replace("10.124    1.207", "1.257    1.207"))
    assert corner_slack(swapped)[0] == pytest.approx(0.050)


def test_missing_gating_check_fails():
    text = load("sta_fast.log")
    start = text.index("min_delay/hold group gated clock")
    end = text.index("min_delay/hold group clk")
    with pytest.raises(FlowError, match="gated clock"):
        corner_slack(text[:start] + text[end:])


def test_cut_sta_log_fails():
    with pytest.raises(FlowError, match="did not run to its end"):
        corner_slack(load("sta_cut.log"))


def test_unparsed_sta_line_fails():
    text = load("sta_fast.log").replace("hoist_sta done", "Warning: spef net not found\nhoist_sta done")
    with pytest.raises(FlowError, match="unparsed"):
        corner_slack(text)


def test_both_synchroniser_inputs_may_be_unconstrained():
    text = load("sta_fast.log").replace(
        "Warning: There is 1 unconstrained endpoint.\n  wake_meta$_DFF_PN0_/D",
        "Warning: There are 2 unconstrained endpoints.\n  dir_meta$_DFF_PN0_/D\n  wake_meta$_DFF_PN0_/D")
    worst, _ = corner_slack(text)
    assert worst == pytest.approx(0.118)


def test_third_unconstrained_endpoint_fails():
    text = load("sta_fast.log").replace(
        "Warning: There is 1 unconstrained endpoint.\n  wake_meta$_DFF_PN0_/D",
        "Warning: There are 3 unconstrained endpoints.\n  dir_meta$_DFF_PN0_/D\n  wake_meta$_DFF_PN0_/D\n"
        "  boost$_DFF_PN0_/D")
    with pytest.raises(FlowError, match="unconstrained"):
        corner_slack(text)


def test_other_unconstrained_endpoint_fails():
    text = load("sta_fast.log").replace("wake_meta$_DFF_PN0_/D", "boost$_DFF_PN0_/D")
    with pytest.raises(FlowError, match="unconstrained"):
        corner_slack(text)


def test_slack_that_does_not_add_up_fails():
    text = load("sta_fast.log").replace("10.526    0.118 (MET)", "10.526    1.118 (MET)")
    with pytest.raises(FlowError, match="does not add up"):
        corner_slack(text)


def test_unannotated_nets_fail():
    text = load("sta_fast.log").replace("hoist_sta unannotated_nets 0", "hoist_sta unannotated_nets 2")
    with pytest.raises(FlowError, match="parasitics"):
        corner_slack(text)


def test_route_violations_clean():
    assert route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_violations_counted():
    assert route_violations(case("route_drc_13.rpt"), case("route_13.log")) == 13


def test_route_report_and_log_must_agree():
    with pytest.raises(FlowError, match="logged 0"):
        route_violations(case("route_drc_13.rpt"), case("route_clean.log"))
    with pytest.raises(FlowError, match="logged 13"):
        route_violations(case("route_drc_clean.rpt"), case("route_13.log"))


def test_route_reports_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        route_violations(case("route_drc_absent.rpt"), case("route_clean.log"))
    with pytest.raises(FlowError, match="no final violation count"):
        route_violations(case("route_drc_clean.rpt"), case("sta_cut.log"))
    garbled = tmp_path / "drc.rpt"
    garbled.write_text("Short on met1 somewhere\n")
    with pytest.raises(FlowError, match="no violation the parser knows"):
        route_violations(str(garbled), case("route_clean.log"))


def test_antenna_counts():
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert antenna_violations(clean) == 0
    two = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert antenna_violations(two) == 2
    with pytest.raises(FlowError):
        antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(FlowError):
        antenna_violations("")


def test_idle_power_total():
    from run import idle_power

    assert idle_power(load("idle_power.log")) == pytest.approx(7.68e-6, rel=0.01)


def test_idle_power_needs_one_consistent_total():
    from run import idle_power

    text = load("idle_power.log")
    total = next(line for line in text.splitlines() if line.startswith("Total"))
    with pytest.raises(FlowError, match="did not run to its end"):
        idle_power(text.replace("hoist_power done", ""))
    with pytest.raises(FlowError, match="total rows"):
        idle_power(text.replace(total, total + "\n" + total))
    with pytest.raises(FlowError, match="does not add up"):
        idle_power(text.replace(total, total.replace("7.68e-06", "7.68e-05")))
    with pytest.raises(FlowError):
        idle_power("")
