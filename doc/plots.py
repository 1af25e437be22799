"""Datasheet curves from the benches' runs: gain, input noise, wake-up and the drawn core.

Writes doc/gain.png, doc/noise.png, doc/wake.png and doc/input_stage_layout.png.
The gain and wake curves are read from the runs of the last signoff run of
signoff/hoist.toml (build/signoff/hoist), with the extracted input stage core.
The noise curve comes from its own run of the noise bench on the schematic,
whose device names say which transistor each contributor is.
"""

import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import read_columns, read_value, wake_events  # noqa: E402
from noise_post import contributions  # noqa: E402

CONFIG = "signoff/hoist.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
WINDOW_MV = 5.0
NOISE_TRACES = 5
SIZE = (6.4, 3.8)


def simulate(bench, corners, out, cores, schematic):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(cores), "--out", out] + (["--schematic"] if schematic else [])
    print("$", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)
    return os.path.join(out, "spec", bench)


def read_table(path):
    """A wrdata file with wr_vecnames and wr_singlescale, as a header and rows of floats."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header = lines[0]
    rows = np.array([[float(value) for value in line] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path} does not hold a table under its header")
    return header, rows


def plot_gain(folder, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        header, rows = read_table(os.path.join(folder, corner, "ac_sweep.dat"))
        axes.semilogx(rows[:, 0], rows[:, header.index("gain")], label=corner)
    axes.axhspan(28, 34, color="0.9", zorder=0, label="28 to 34 dB at 10 MHz")
    axes.axvline(10e6, color="0.5", linewidth=0.8)
    axes.set_xlim(1e3, 2e9)
    axes.set_ylim(0, 40)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain outp - outn (dB)")
    axes.set_title("Read-mode gain, ac bench, extracted core, signoff run")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def plot_noise(folder, png):
    header, rows = read_table(os.path.join(folder, "tt", "noise_sweep.dat"))
    frequency = rows[:, 0]
    total_in = rows[:, header.index("inoise_spectrum")]
    total_out = rows[:, header.index("onoise_spectrum")]
    gain_squared = total_out / total_in

    per_device = []
    for row in rows:
        devices, _, _ = contributions(dict(zip(header[1:], row[1:])))
        per_device.append(devices)
    at_10meg = int(np.argmin(abs(frequency - 10e6)))
    at_100k = int(np.argmin(abs(frequency - 100e3)))
    ranked = sorted(per_device[at_10meg], key=lambda name: -per_device[at_10meg][name])[:NOISE_TRACES - 1]
    low = max(per_device[at_100k], key=lambda name: per_device[at_100k][name])
    if low not in ranked:
        ranked.append(low)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, np.sqrt(total_in) * 1e9, color="black", linewidth=2, label="total")
    for name in ranked:
        density = np.array([devices[name] for devices in per_device]) / gain_squared
        label = name.removeprefix("xchan.")
        axes.loglog(frequency, np.sqrt(np.clip(density, 0, None)) * 1e9, linewidth=1, label=label)
    axes.axhline(3.0, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(0.05, 100)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise and largest contributors, noise bench, tt, schematic", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def plot_wake(folder, png):
    out_read = read_value(os.path.join(folder, "tt", "wake_read.dat"))
    wave = read_columns(os.path.join(folder, "tt", "wake_tran.dat"), ["out", "wake", "boost", "sig"])
    time = wave["time"]
    request, release, tone = wake_events(time, wave["wake"], wave["boost"], wave["sig"])
    error_mv = (wave["out"] - out_read) * 1e3

    figure, (near, whole) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    shown = time < release + 2e-6
    near.plot(time[shown] * 1e6, error_mv[shown], color="black", linewidth=1, label="outp - outn, from its read value")
    near.plot(time[shown] * 1e6, wave["boost"][shown] * 50, color="tab:orange", linewidth=1, label="boost (x 50 mV/V)")
    for axes in (near, whole):
        axes.axhspan(-WINDOW_MV, WINDOW_MV, color="tab:green", alpha=0.15, label="5 mV window")
        axes.axvline(request * 1e6, color="0.5", linewidth=0.8)
        axes.grid(True, linewidth=0.3)
    near.set_ylim(-150, 150)
    near.set_ylabel("mV")
    near.set_title("Wake-up from power-down, wake bench with the sequencer, tt, extracted core", fontsize=9)
    near.legend(fontsize=7, loc="upper right")

    quiet = (time > release) & (time < tone)
    whole.plot(time[quiet] * 1e6, error_mv[quiet], color="black", linewidth=1)
    whole.set_ylim(-2 * WINDOW_MV, 2 * WINDOW_MV)
    whole.set_xlabel("time (us)")
    whole.set_ylabel("mV, after the release")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def plot_layout(png):
    python = os.environ.get("PYTHON_EXE", "python3")
    gds = os.path.join(ROOT, "build", "layout", "input_stage.gds")
    subprocess.run([python, os.path.join(ROOT, "layout", "plot_layout.py"), gds, png], cwd=ROOT, check=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "hoist", "spec"),
                        help="the spec folder of a signoff run of signoff/hoist.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "plots"))
    args = parser.parse_args()

    doc = os.path.join(ROOT, "doc")
    plot_gain(os.path.join(args.runs, "ac"), os.path.join(doc, "gain.png"))
    plot_wake(os.path.join(args.runs, "wake"), os.path.join(doc, "wake.png"))
    plot_noise(simulate("noise", ["tt"], os.path.join(args.out, "noise"), 1, schematic=True), os.path.join(doc, "noise.png"))
    plot_layout(os.path.join(doc, "input_stage_layout.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
