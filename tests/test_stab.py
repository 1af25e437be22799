import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

from measure import MeasureError  # noqa: E402
from stab import broken_top, deck, operating_point, subckt_ports  # noqa: E402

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


def test_every_loop_starts_from_a_reset_with_its_own_drive():
    top, driven, stage, extra = broken_top(load("channel_top.spice"), ports("servo_ota"), ports("input_stage"))
    seed = {"xchan.vcm": 1.75, "drive_g1": 1.9}
    text = deck("header.spice", "cells.spice", top, driven, stage, extra, "run", "boost", "1.8",
                (".option rshunt=1e12",), seed)
    control = text[text.index(".control"):].splitlines()
    assert text.index(".option rshunt=1e12") < text.index(".control")
    assert ".nodeset v(drive_g1)=1.9" in text and ".nodeset v(xchan.vcm)=1.75" in text
    assert "Bhold" in text
    starts = [index for index, line in enumerate(control) if line == "reset"]
    assert len(starts) == 2
    for start in starts:
        assert control[start + 1] == "alter vboost dc = 1.8"
        block = control[start:control.index("ac dec 20 1 1G", start)]
        assert len([line for line in block if "acmag" in line]) == 4
    assert "alter vinject_cm1 acmag = 0" in control[starts[0]:starts[1]]
    assert "alter vinject_x acmag = 0" in control[starts[1]:]
    assert [line.rsplit("/", 1)[-1] for line in control if line.startswith("wrdata")] == [
        "loop_servo_boost.dat re im", "loop_cmfb_boost.dat re im"]


def test_seed_deck_has_no_bench_servo():
    top, driven, stage, extra = broken_top(load("channel_top.spice"), ports("servo_ota"), ports("input_stage"))
    text = deck("header.spice", "cells.spice", top, driven, stage, extra, "run", "read", "0")
    assert "Bhold" not in text and "Lhold" not in text and ".nodeset" not in text
    assert text[text.index(".control"):].splitlines()[4:7] == ["alter vboost dc = 0", "op", "print all"]


def test_operating_point_reads_nodes_and_skips_currents():
    values = operating_point(load("stab_print_all.log"))
    assert values["drive_g1"] == pytest.approx(1.9148909120)
    assert values["xchan.xservo.nbias"] == pytest.approx(0.53386789561)
    assert values["inn"] == pytest.approx(-2.5e-3)
    assert not any("#" in name for name in values)
    assert len(values) == 5


def test_operating_point_fails_on_garbled_or_empty_output():
    with pytest.raises(MeasureError):
        operating_point(load("stab_print_all.log").replace("1.9148909120e+00", "1.91489O9120e+00"))
    with pytest.raises(MeasureError):
        operating_point(load("stab_print_all.log").replace("5.3386789561e-01", "nan"))
    with pytest.raises(MeasureError):
        operating_point("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n")
