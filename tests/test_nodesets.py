import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import nodesets  # noqa: E402

CASES = ROOT / "tests" / "cases"
FORWARD = CASES / "op_seed_forward.dat"
REVERSED = CASES / "op_seed_reversed.dat"


def test_lines_pick_the_reversed_value_for_dir_1():
    lines = nodesets.nodeset_lines(nodesets.read_seed(FORWARD), nodesets.read_seed(REVERSED))
    assert lines == [
        ".nodeset v(vdd_supply)={dir > 0.5 ? 3 : 3}",
        ".nodeset v(inp)={dir > 0.5 ? 0.812 : 1.027}",
        ".nodeset v(inn)={dir > 0.5 ? 1.026 : 0.813}",
        ".nodeset v(xchan.g1)={dir > 0.5 ? 1.1988 : 1.2346}",
        ".nodeset v(xchan.xelement.top_p_gate)={dir > 0.5 ? 2.99 : 2.01}",
    ]


def test_branches_device_nodes_and_the_core_are_left_out():
    names = nodesets.node_names(nodesets.read_seed(FORWARD))
    assert "vsupply_vdd#branch" not in names
    assert not [name for name in names if name.startswith("m.") or name.startswith("xchan.xinput.")]


def test_directions_given_in_the_wrong_order_fail():
    with pytest.raises(nodesets.SeedError, match="order"):
        nodesets.nodeset_lines(nodesets.read_seed(REVERSED), nodesets.read_seed(FORWARD))


@pytest.mark.parametrize("name, message", [
    ("op_seed_garbled.dat", "value"),
    ("op_seed_short_row.dat", "names against"),
    ("op_seed_nan.dat", "nan"),
])
def test_bad_seed_files_fail(name, message):
    with pytest.raises(nodesets.SeedError, match=message):
        nodesets.read_seed(CASES / name)


def test_a_missing_seed_fails(tmp_path):
    assert nodesets.main([str(tmp_path / "none.dat"), str(REVERSED), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_reversed_op_without_a_node_fails(tmp_path):
    short = tmp_path / "short.dat"
    short.write_text(" inp inn\n 0.812 1.026\n")
    with pytest.raises(nodesets.SeedError, match="reversed op has no"):
        nodesets.nodeset_lines(nodesets.read_seed(FORWARD), nodesets.read_seed(short))


def test_the_digest_follows_the_netlist(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("R1 a b 1k\n")
    second.write_text("R2 b c 2k\n")
    before = nodesets.netlist_digest([first, second])
    second.write_text("R2 b c 2.2k\n")
    assert nodesets.netlist_digest([first, second]) != before


def test_the_committed_nodesets_match_the_netlists():
    committed = (ROOT / "benches" / "nodesets.spice").read_text().splitlines()
    digests = [line[len(nodesets.DIGEST_TAG):] for line in committed if line.startswith(nodesets.DIGEST_TAG)]
    assert digests == [nodesets.netlist_digest()], "benches/nodesets.spice is stale: run make nodesets"
