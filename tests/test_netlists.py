import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from stab import logical_lines  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["bias_gen", "bias_filter", "element_bias", "input_bias", "input_stage", "servo_ota", "second_stage", "level_shift",
          "midpoint_core", "midpoint_ref"]
KIT_DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_high_po_1p41",
    "sky130_fd_pr__res_high_po_2p85", "sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}
MOSFETS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}


def cards(path):
    with open(path) as handle:
        return logical_lines(handle.read())


@pytest.mark.parametrize("block", BLOCKS)
def test_block_is_made_of_kit_devices(block):
    lines = cards(os.path.join(ROOT, "netlist", f"{block}.spice"))
    assert lines[0].split()[:2] == [".subckt", block]
    assert lines[-1].split()[0] == ".ends"
    for line in lines[1:-1]:
        words = line.split()
        if re.fullmatch(r"Cwire_\w+", words[0]):
            continue
        assert words[0][0].lower() == "x", f"{block}: not a kit device or a named wire estimate: {line}"
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in BLOCKS and model != block:
            continue
        assert model in KIT_DEVICES, f"{block}: {model} is not one of the kit devices the project uses"
        if model in MOSFETS:
            given = {word.split("=")[0] for word in words if "=" in word}
            assert {"w", "l", "ad", "as", "pd", "ps"} <= given, f"{block}: junction areas missing: {line}"


def test_top_holds_blocks_and_wire_loads_only():
    lines = cards(os.path.join(ROOT, "netlist", "hoist_channel.spice"))
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].lower() == "x":
            assert words[-1] in BLOCKS, line
        else:
            assert re.fullmatch(r"Cwire_\w+", words[0]), f"only named wire estimates may stand between blocks: {line}"
