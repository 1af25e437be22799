import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

from measure import MeasureError  # noqa: E402
from stab import broken_top, subckt_ports  # noqa: E402

CASES = os.path.join(HERE, "cases")
CELLS = (".subckt servo_ota vdd vss x y g1 g2 cm1 cm2 vcm ibn_ota en_hv en_hv_b\n+ boost_hv boost_hv_b\n.ends\n"
         ".subckt input_stage vdd vss inp inn g1 g2 x y vcm ibn_is ibp_is en_hv en_hv_b boost_hv boost_hv_b\n.ends\n")


def ports(cell):
    return subckt_ports(CELLS, cell)


def load(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_servo_ports_follow_continuations():
    assert ports("servo_ota")[-2:] == ["boost_hv", "boost_hv_b"]
    with pytest.raises(MeasureError):
        ports("second_stage")


def test_break_moves_the_sense_pins():
    top, driven, stage, extra = broken_top(load("channel_top.spice"), ports("servo_ota"), ports("input_stage"))
    assert driven == {"x": "x", "y": "y", "cm1": "g1", "cm2": "g2"}
    assert stage == {"x": "x", "y": "y", "g1": "g1", "g2": "g2"}
    assert "xservo vdd vss loop_x loop_y g1 g2 loop_cm1 loop_cm2 vcm" in top
    assert top.splitlines()[0].endswith("outp outn g1 g2 x y loop_x loop_y loop_cm1 loop_cm2")
    assert extra == ["g1", "g2", "x", "y", "loop_x", "loop_y", "loop_cm1", "loop_cm2"]


def test_break_follows_a_swapped_sense_pair():
    _, driven, stage, _ = broken_top(load("channel_top_swapped.spice"), ports("servo_ota"), ports("input_stage"))
    assert driven["x"] == "y" and driven["y"] == "x"
    assert stage == {"x": "x", "y": "y", "g1": "g1", "g2": "g2"}


def test_break_needs_exactly_one_servo():
    with pytest.raises(MeasureError):
        broken_top(load("channel_top_two_servos.spice"), ports("servo_ota"), ports("input_stage"))
    with pytest.raises(MeasureError):
        broken_top("* empty\n", ports("servo_ota"), ports("input_stage"))


def test_break_ignores_inline_comments():
    text = load("channel_top.spice").replace("boost_hv_b servo_ota", "boost_hv_b servo_ota $ sense x, y")
    _, driven, _, _ = broken_top(text, ports("servo_ota"), ports("input_stage"))
    assert driven["x"] == "x" and driven["y"] == "y"
