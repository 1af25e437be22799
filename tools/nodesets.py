"""Writes benches/nodesets.spice from the op seed bench's read-mode operating points.

The channel has more than one DC solution, and from ngspice's junction start its direct
Newton fails, so every op falls back to dynamic gmin stepping (about 2,700 iterations).
Started from these node voltages the same op converges in 12 to 35 iterations. They are
taken at slow_cold, whose values bring every locked corner to the gmin-stepping solution;
nodesets taken at tt or at a hot corner sent slow_cold back to gmin stepping.
"""

import argparse
import hashlib
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the netlists that the node names and voltages come from
SOURCES = sorted((ROOT / "netlist").glob("*.spice")) + [ROOT / "benches" / "fixture.spice", ROOT / "benches" / "op_seed.sp"]

# the input stage core has other node names when it is extracted, so its nodes are left out
SKIPPED_PREFIXES = ("xchan.xinput.",)

DIGEST_TAG = "* netlist digest: "


class SeedError(Exception):
    pass


def netlist_digest(paths=None):
    digest = hashlib.sha256()
    for path in paths or SOURCES:
        path = pathlib.Path(path)
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def read_seed(path):
    lines = pathlib.Path(path).read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != 2:
        raise SeedError(f"{path}: expected a header and one row of values, found {len(rows)} lines")
    names, values = rows
    if len(names) != len(values):
        raise SeedError(f"{path}: {len(names)} names against {len(values)} values")
    voltages = {}
    for name, text in zip(names, values):
        try:
            value = float(text)
        except ValueError:
            raise SeedError(f"{path}: {name} has the value {text!r}") from None
        if not math.isfinite(value):
            raise SeedError(f"{path}: {name} is {text}")
        voltages[name] = value
    return voltages


def node_names(voltages):
    """Circuit nodes only: no branch currents, device-internal nodes or skipped cores."""
    return [name for name in voltages
            if "#" not in name and not name.startswith("m.") and not name.startswith(SKIPPED_PREFIXES)]


def nodeset_lines(forward, reversed_bias):
    names = node_names(forward)
    missing = [name for name in names if name not in reversed_bias]
    if missing:
        raise SeedError(f"the reversed op has no {', '.join(missing[:3])}")
    if "inp" not in names or "inn" not in names:
        raise SeedError("the op has no inp or inn")
    if not forward["inp"] > forward["inn"] or not reversed_bias["inp"] < reversed_bias["inn"]:
        raise SeedError("the ops are not in the order dir = 0, dir = 1 (inp above inn, then below)")
    return [f".nodeset v({name})={{dir > 0.5 ? {reversed_bias[name]:.5g} : {forward[name]:.5g}}}" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("forward", help="op_seed.dat with dir = 0")
    parser.add_argument("reversed", help="op_seed.dat with dir = 1")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        lines = nodeset_lines(read_seed(args.forward), read_seed(args.reversed))
    except (SeedError, OSError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1

    header = [
        "* Read-mode nodesets of the small-signal benches, both bias directions",
        "* Written by tools/nodesets.py (make nodesets) from the op seed bench at slow_cold; do not edit.",
        DIGEST_TAG + netlist_digest(),
    ]
    pathlib.Path(args.output).write_text("\n".join(header + lines) + "\n")
    print(f"nodesets: {len(lines)} nodes written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
