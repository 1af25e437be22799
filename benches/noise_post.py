"""Noise contributors at 10 MHz from the noise bench's summary, largest first, and a count of negative ones."""

import math
import os
import re
import sys

FREQUENCY = 10e6
LISTED = 15
# the sum of the contributions must give the total this closely
SUM_TOLERANCE = 1e-6

# generators that ngspice names after their device's own sum: a resistor's, and the PNP's
GENERATOR_SUFFIXES = ("_thermal", "_1overf", "_ib", "_ic", "_rb", "_rc", "_re")
KIT_INTERNALS = re.compile(r"^([mq]sky130_fd_pr__\w+|x0|rbody|rhead)$")


class NoiseSummaryError(Exception):
    """A noise summary that is missing, garbled or does not add up."""


def read_summary(path, frequency=FREQUENCY):
    """Read one frequency's row of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseSummaryError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise NoiseSummaryError(f"{path} holds {len(rows)} lines, too few for a noise summary")

    header = rows[0]
    for row in rows[1:]:
        if len(row) != len(header):
            raise NoiseSummaryError(f"{path} has a row of {len(row)} values under {len(header)} names")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise NoiseSummaryError(f"{path} has a value that is not a number: {error}") from error
        if math.isclose(values[0], frequency, rel_tol=1e-6):
            break
    else:
        raise NoiseSummaryError(f"{path} has no row at {frequency:g} Hz")

    summary = dict(zip(header[1:], values[1:]))
    bad = [name for name, value in summary.items() if not math.isfinite(value)]
    if bad:
        raise NoiseSummaryError(f"{path} holds nan or inf for {', '.join(bad[:5])}")
    return summary


def generator_of(name, names):
    """The device sum that a generator (M.id, R_thermal) belongs to, or None for a device's own sum."""
    for suffix in GENERATOR_SUFFIXES:
        if name.endswith(suffix) and name[:-len(suffix)] in names:
            return name[:-len(suffix)]
    parent, dot, _ = name.rpartition(".")
    if dot and parent in names:
        return parent
    return None


def device_name(name):
    """Instance path of a contribution, without the kit's own inner elements."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise_q.", "onoise."):
        if name.startswith(prefix):
            name = name[len(prefix):]
            break
    else:
        name = name[len("onoise_"):]
    parts = name.split(".")
    while len(parts) > 1 and KIT_INTERNALS.match(parts[-1]):
        parts.pop()
    return ".".join(parts)


def contributions(summary):
    """Output noise power of each device, of each generator (a device without any counts as one), and the total."""
    if "onoise_spectrum" not in summary:
        raise NoiseSummaryError("the summary has no onoise_spectrum")
    total = summary["onoise_spectrum"]
    if total <= 0:
        raise NoiseSummaryError(f"the total output noise is {total:g}")

    names = {name for name in summary if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise NoiseSummaryError("the summary has no contributions; the noise analysis needs its pts_per_summary")
    parents = {name: generator_of(name, names) for name in names}
    sums = {name for name, parent in parents.items() if parent is None}
    with_generators = set(parents.values())
    generators = {name: summary[name] for name in names if name not in with_generators}
    devices = {}
    for name in sums:
        device = device_name(name)
        devices[device] = devices.get(device, 0.0) + summary[name]

    added = sum(devices.values())
    if not math.isclose(added, total, rel_tol=SUM_TOLERANCE):
        raise NoiseSummaryError(f"the contributions add up to {added:.6g}, not to the total {total:.6g}; "
                                "the densities must be squared (set sqrnoise)")
    return devices, generators, total


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        devices, generators, total = contributions(read_summary(os.path.join(folder, "noise_10meg.dat")))
    except NoiseSummaryError as error:
        print(f"noise summary failed: {error}")
        return 1

    print(f"Largest output noise contributors at {FREQUENCY / 1e6:g} MHz, of {total:.4g} V^2/Hz in all")
    ranked = sorted(devices.items(), key=lambda item: (-abs(item[1]), item[0]))
    for device, power in ranked[:LISTED]:
        print(f"  {device:50s} {power:11.4g} V^2/Hz  {100 * power / total:7.3f} %")

    negative = sorted((power, name) for name, power in generators.items() if power < 0)
    for power, name in negative:
        print(f"  negative generator {name}: {power:.4g} V^2/Hz, {power / total:.3g} of the total")
    print(f"noise_negative_count = {len(negative)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
