"""Model bench: block runs for the model's parameters, the model, and the channel's wake-up against it."""

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import hoist_model  # noqa: E402
from hoist_model import ModelError, Parameters, Release, Timing  # noqa: E402
from measure import CLOCK_PERIOD, HOLD_CYCLES, MeasureError, boost_edges, crossing, read_columns, wake_time  # noqa: E402
from noise_post import NoiseSummaryError, contributions, read_summary  # noqa: E402
from stab import logical_lines  # noqa: E402

TOP = os.path.join(ROOT, "netlist", "hoist_channel.spice")
DECKS = os.path.join(ROOT, "benches", "model")

# Sequencer timing. en and boost rise at the clock edge after the wake and direction
# synchronisers, three cycles after the request, and boost falls hold cycles later
# (the default hold, HOLD_CYCLES, is the benches' own).
T_REQUEST = 0.2e-6
T_ENABLE = 0.27e-6
# The channel's wake run releases before the boosted settling ends at every corner, so
# that both wake times are set by the release error and the read mode. The fewest hold
# cycles of the model are 68 (fast_hot) to 86 (slow_cold). With 54 cycles (63% of 86)
# slow_cold was still 10.3 mV off on the transistors and 10.5 mV in the model at the
# end of the quiet window, so the run takes 60 cycles (70%).
SHORT_HOLD_CYCLES = 60
WINDOW = 5e-3
EDGE = 200e-12


def timing(hold_cycles):
    return Timing(t_request=T_REQUEST, t_enable=T_ENABLE, t_release=T_ENABLE + hold_cycles * CLOCK_PERIOD,
                  window=WINDOW)


# the wake bench's window: quiet until the tone
T_TONE = 155e-6
T_WAKE_END = 155.5e-6
# boost held to the default release, then 3.7 us of read mode for the release error
T_HOLD_END = 6e-6
# The gates' common mode returns with about 25 us at fast_cold, so the release run spans
# three and a half of those past the default release.
RELEASE_SPAN = 90e-6
# the glide's RC is about 0.25 us, so its charge is all in after 1 us
KICK_SPAN = 1e-6
ERROR_SPAN = hoist_model.RELEASE_SPAN

# servo drive: past full steering at the ends, and g0 well under the read-mode loop's unity gain
SERVO_SWEEP = 0.4
F_SERVO = 100.0

# small-signal points
F_LOW_POINT = 1e4
F_FLAT = 100e3
F_CAP = 10e6
NOISE_SWEEP = (1e4, 1e8, 10)


class BenchError(Exception):
    """A block run or a channel run that failed, or a figure that it can't give."""


def subckt_body(text, name):
    """Instance lines of one subcircuit, as lists of words."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(words)
    raise BenchError(f"no .subckt {name} with its .ends in the netlist")


def mim_lines(cells_text, cell, nets):
    """MIM capacitor instances of a cell with a terminal on one of the nets."""
    lines = []
    for words in subckt_body(cells_text, cell):
        if words[0].lower().startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in (w.lower() for w in words):
            if words[1].lower() in nets or words[2].lower() in nets:
                lines.append(words)
    if not lines:
        raise BenchError(f"{cell} has no MIM capacitor on {', '.join(sorted(nets))}")
    return lines


def input_stage_roles(cells_text):
    """Role of each input stage device for the noise list: by its gate net, or by a resistor's nets."""
    gates = {"g1": "input pair M1, M2", "g2": "input pair M1, M2",
             "pair_casc_gate_p": "cascodes M3, M4", "pair_casc_gate_n": "cascodes M3, M4",
             "sink_gate": "stage sinks", "sink_casc_gate": "stage sinks",
             "inject_gate": "injection sources", "inject_casc_gate": "injection sources"}
    roles = {}
    for words in subckt_body(cells_text, "input_stage"):
        name, lowered = words[0].lower(), [w.lower() for w in words]
        if any("res_" in w for w in lowered):
            nets = set(lowered[1:3])
            if nets & {"x", "y"}:
                roles[name] = "loads R_L"
            elif "vss" in nets:
                roles[name] = "stage sinks"
            elif "vdd" in nets:
                roles[name] = "injection sources"
        elif any("fet" in w for w in lowered):
            roles[name] = gates.get(lowered[2], "input stage, other")
    return roles


def noise_group(device, roles):
    parts = device.split(".")
    top = parts[0]
    if top == "xinput" and len(parts) > 1:
        return roles.get(parts[1], "input stage, other")
    return {"xelement": "element bias", "xinput_bias": "input stage bias", "xbias": "bias generator",
            "xmid": "midpoint reference", "xservo": "servo", "xsecond": "second stage"}.get(top, "fixture")


# decks

def wire_values(top_text):
    """The channel top's estimated wire capacitors, by net."""
    values = {}
    for words in subckt_body(top_text, "hoist_channel"):
        if words[0].lower().startswith("cwire_"):
            if len(words) != 4:
                raise BenchError(f"wire load line {' '.join(words)!r} is not name, net, vss, value")
            values[words[1].lower()] = words[3]
    if not values:
        raise BenchError("the channel top has no wire loads")
    return values


def values_text(header, netlist, wires, params, lines=()):
    """The include that each deck of benches/model reads first: corner, cells and numbers."""
    text = ["* corner and cells of this run", f".include {header}", f".include {netlist}", "",
            "* channel top's wire loads"]
    text += [f".param cwire_{net} = {value}" for net, value in sorted(wires.items())]
    text += ["", "* numbers the deck takes"]
    for name, value in params.items():
        text.append(f".param {name} = {value:.12g}")
        text.append(f".csparam {name} = {value:.12g}")
    text += list(lines)
    return "\n".join(text) + "\n"


def deck_failure(status, log):
    """Why a deck's run can't be used, or None."""
    # A failed operating point turns silently into a transient one, which can stop before the
    # bias has settled, so a run that fell back is refused, as the stab bench does.
    if "Transient op started" in log:
        return "its operating point fell back to ngspice's transient one"
    if status != 0:
        return f"ngspice exited with {status}"
    found = re.search(r"^\s*error.*$|singular matrix|timestep too small", log, re.IGNORECASE | re.MULTILINE)
    if found:
        return f"ngspice reported {found.group(0).strip()!r}"
    return None


def run(folder, name, deck, values):
    """Run benches/model/DECK.sp in its own folder NAME under the run folder; the folder."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "values.spice"), "w") as handle:
        handle.write(values)
    result = subprocess.run(["ngspice", "-b", os.path.join(DECKS, f"{deck}.sp")], cwd=place,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(place, f"{name}.log"), "w") as handle:
        handle.write(log)
    failure = deck_failure(result.returncode, log)
    if failure:
        raise BenchError(f"deck {deck}.sp ({name}): {failure}; see {name}/{name}.log")
    return place


class Runs:
    """The decks of one corner, with the cells and the channel top they read."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        with open(netlist) as handle:
            self.cells = handle.read()
        with open(TOP) as handle:
            self.wires = wire_values(handle.read())

    def run(self, name, deck, params=None, lines=()):
        common = {"edge": EDGE, "noise_start": NOISE_SWEEP[0], "noise_stop": NOISE_SWEEP[1],
                  "noise_points": NOISE_SWEEP[2]}
        common.update(params or {})
        values = values_text(self.header, self.netlist, self.wires, common, lines)
        values += ".csparam vdd_high = {vdd}\n"
        return run(self.folder, name, deck, values)

    def capacitors(self):
        """The servo's MIM capacitors on g1 and g2 alone, their other plates grounded."""
        lines = ["", "* the servo's loop capacitors"]
        for words in mim_lines(self.cells, "servo_ota", {"g1", "g2"}):
            nets = [net if net.lower() in ("g1", "g2") else "0" for net in words[1:3]]
            lines.append(" ".join([words[0]] + nets + words[3:]))
        return self.run("caps", "caps", {"f_cap": F_CAP}, lines)

    def release(self, name, hold_cycles, stop):
        t = timing(hold_cycles)
        return self.run(name, "release", {"t_enable": t.t_enable, "t_release": t.t_release, "t_stop": stop})


# block runs

def read_op(path, names):
    """Values of an operating-point wrdata file: a header line and one row."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise BenchError(f"{path} is not one header and one row of equal length")
    header = rows[0][1:]
    try:
        values = [float(value) for value in rows[1][1:]]
    except ValueError as error:
        raise BenchError(f"{path} has a value that is not a number: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    result = {name: values[header.index(name)] for name in names}
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{path} holds nan or inf for {', '.join(bad)}")
    return result


def read_complex(path, names=("re", "im")):
    try:
        columns = read_columns(path, list(names))
    except MeasureError as error:
        raise BenchError(str(error)) from error
    return columns["frequency"], columns[names[0]] + 1j * columns[names[1]]


def at(frequency, values, point):
    """Value of a sweep at one frequency, interpolated on log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise BenchError(f"{point:g} Hz is outside the sweep")
    x = np.log(frequency)
    return np.interp(math.log(point), x, values.real) + 1j * np.interp(math.log(point), x, values.imag)


def corner_3db(frequency, values, reference):
    """First frequency above the reference at which |values| falls 3 dB under its value there."""
    magnitude = 20 * np.log10(np.abs(values))
    level = 20 * math.log10(abs(at(frequency, values, reference))) - 3
    above = np.nonzero((frequency > reference) & (magnitude < level))[0]
    if len(above) == 0:
        raise BenchError("the response never falls 3 dB in the sweep")
    index = above[0]
    m0, m1 = magnitude[index - 1], magnitude[index]
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(x0 + (level - m0) * (x1 - x0) / (m1 - m0))


def servo_transfer(dc_path, g0_path):
    """g0, tail current and input offset from the output current against x - y and its slope at zero."""
    try:
        columns = read_columns(dc_path, ["i_out"])
    except MeasureError as error:
        raise BenchError(str(error)) from error
    drive, current = columns["v-sweep"], columns["i_out"]
    if len(drive) != 9 or not math.isclose(drive[4], 0, abs_tol=1e-9):
        raise BenchError(f"{dc_path} is not the nine-point sweep through zero")
    g0 = read_op(g0_path, ["g0"])["g0"]
    if g0 <= 0:
        raise BenchError(f"the servo's g0 is {g0:.3g} S: its output current falls as x - y rises")

    # fully steered at both ends: the last quarter of the sweep adds little
    i_tail = current[-1] - current[0]
    if abs(current[-1] - current[-2]) > 0.02 * i_tail or abs(current[1] - current[0]) > 0.02 * i_tail:
        raise BenchError(f"{dc_path}: the pair is not fully steered at the ends of the sweep")

    # x - y at which the output current is zero, inside the linear range
    offset = -2 * current[4] / g0
    if abs(offset) > 0.1 * i_tail / g0:
        raise BenchError(f"{dc_path}: the servo's offset of {offset * 1e3:.3g} mV is outside its linear range")
    return g0, i_tail, offset


def noise_table(path, roles, groups):
    """Input-referred density of each group (V^2/Hz) at each frequency of a noise sweep."""
    start, stop, points = NOISE_SWEEP
    count = int(round(points * math.log10(stop / start))) + 1
    frequencies = start * 10 ** (np.arange(count) / points)
    table = {}
    for index, frequency in enumerate(frequencies):
        try:
            summary = read_summary(path, frequency)
            devices, _, total = contributions(summary)
        except NoiseSummaryError as error:
            raise BenchError(str(error)) from error
        if summary.get("inoise_spectrum", 0) <= 0:
            raise BenchError(f"{path} has no input-referred total at {frequency:g} Hz")
        gain = total / summary["inoise_spectrum"]
        for device, power in devices.items():
            name = groups(device, roles)
            table.setdefault(name, np.zeros(count))
            table[name][index] += power / gain
    return frequencies, table


def block_parameters(runs):
    """Every model parameter from the block runs at this corner, with the figures the model doesn't use."""
    front = runs.run("front", "front")
    op = read_op(os.path.join(front, "op.dat"), ["v_gate", "x_dc", "y_dc", "vcm_dc"])
    if abs(op["x_dc"] - op["y_dc"]) > 1e-3:
        raise BenchError(f"the gate hold left x - y at {op['x_dc'] - op['y_dc']:.3g} V")

    f, signal = read_complex(os.path.join(front, "signal.dat"))
    _, z_x = read_complex(os.path.join(front, "zx.dat"))
    _, z_in = read_complex(os.path.join(front, "zin.dat"))
    _, gate_diff = read_complex(os.path.join(front, "gate_diff.dat"))
    _, gate_cm = read_complex(os.path.join(front, "gate_cm.dat"))

    r_l = abs(at(f, z_x, F_FLAT))
    element = hoist_model.R_MR + hoist_model.R_FLEX
    z_stage = 1 / (1 / at(f, z_in, F_FLAT) - 1 / element)
    gms = 2 / z_stage.real
    loop_current = signal / (2 * z_x)
    f_in = corner_3db(f, loop_current, F_FLAT)
    c_x_front = at(f, 1 / z_x, F_CAP).imag / (2 * math.pi * F_CAP)
    front_sign = math.copysign(1.0, at(f, gate_diff, F_FLAT).real)
    cm_gain = at(f, gate_cm, F_LOW_POINT).real

    second = runs.run("second", "second", {"x_dc": op["x_dc"], "y_dc": op["y_dc"]})
    f2, a2_sweep = read_complex(os.path.join(second, "ac.dat"))
    _, y_second = read_complex(os.path.join(second, "ac.dat"), ("yre", "yim"))
    a2 = at(f2, a2_sweep, hoist_model.F_MID)
    f_out = corner_3db(f2, a2_sweep, hoist_model.F_MID)
    c_second = at(f2, y_second, F_CAP).imag / (2 * math.pi * F_CAP)

    servo = runs.run("servo", "servo", {"x_dc": op["x_dc"], "vcm_dc": op["vcm_dc"], "v_gate": op["v_gate"],
                                        "servo_sweep": SERVO_SWEEP, "servo_step": SERVO_SWEEP / 4,
                                        "f_servo": F_SERVO})
    g0_boost, i_tail_boost, offset_boost = servo_transfer(os.path.join(servo, "dc_boost.dat"),
                                                          os.path.join(servo, "g0_boost.dat"))
    g0_read, i_tail_read, offset_read = servo_transfer(os.path.join(servo, "dc_read.dat"),
                                                       os.path.join(servo, "g0_read.dat"))
    f3, y_servo = read_complex(os.path.join(servo, "ac.dat"), ("yre", "yim"))
    c_servo = at(f3, y_servo, F_CAP).imag / (2 * math.pi * F_CAP)

    caps = runs.capacitors()
    c_loop = read_op(os.path.join(caps, "loop.dat"), ["c_loop"])["c_loop"]
    c_cm = read_op(os.path.join(caps, "common.dat"), ["c_common"])["c_common"]
    c_diff = c_loop - c_cm / 2

    default = timing(HOLD_CYCLES)
    folder = runs.release("release", HOLD_CYCLES, default.t_release + RELEASE_SPAN)
    record = read_release(os.path.join(folder, "release.dat"))
    cm_peak = release_figures(record, default)
    slew_rate = i_tail_boost / (2 * hoist_model.loop_capacitance(c_diff, c_cm))
    t_start = slew_start(record, default, op["v_gate"], slew_rate)

    parameters = Parameters(
        gms=gms, r_l=r_l, f_in=f_in, c_x=c_x_front + c_second + c_servo, front_sign=front_sign,
        a2=a2.real, f_out=f_out, c_diff=c_diff, c_cm=c_cm,
        g0_read=g0_read, g0_boost=g0_boost, i_tail_read=i_tail_read, i_tail_boost=i_tail_boost,
        offset_read=offset_read, offset_boost=offset_boost, v_gate=op["v_gate"], t_start=t_start)
    release = release_moves(record, parameters, default.t_release)
    figures = {"a1_measured": abs(at(f, signal, F_FLAT)), "cm_peak": cm_peak, "cm_gain": cm_gain}

    roles = input_stage_roles(runs.cells)
    frequencies, front_noise = noise_table(os.path.join(front, "noise.dat"), roles, noise_group)
    _, second_noise = noise_table(os.path.join(second, "noise.dat"), roles, lambda device, _: "total")
    _, servo_noise = noise_table(os.path.join(servo, "noise.dat"), roles, lambda device, _: "total")
    # a group without noise (dummy devices) adds nothing, but negative noise is the kit's fully-on switch
    groups = list(front_noise.items()) + [("second stage", second_noise["total"]), ("servo", servo_noise["total"])]
    for name, densities in groups:
        if np.any(densities < 0):
            raise BenchError(f"noise group {name} has a negative density")
    noise = {
        "front": {name: hoist_model.log_interpolated(frequencies, densities)
                  for name, densities in front_noise.items() if np.any(densities > 0)},
        "second": hoist_model.log_interpolated(frequencies, second_noise["total"]),
        "servo": hoist_model.log_interpolated(frequencies, servo_noise["total"]),
    }
    return parameters, release, figures, noise


# release runs

def read_release(path):
    try:
        return read_columns(path, ["gate_cm", "gate_diff", "xy", "servo_current"])
    except MeasureError as error:
        raise BenchError(str(error)) from error


def slew_start(record, t, v_gate, rate):
    """Start of slewing after the enable: the gates' difference through half its equilibrium, less half the swing at the slew rate.

    The gates' difference starts to move before their common mode is fully up, so a start
    taken from the common mode put the model's slewing about 0.1 us late.
    """
    time, gate_diff = record["time"], record["gate_diff"]
    level = v_gate / 2
    boost = time[1:] < t.t_release
    above = gate_diff * math.copysign(1.0, v_gate) >= abs(level)
    through = np.nonzero(boost & ~above[:-1] & above[1:])[0]
    if len(through) == 0:
        raise BenchError("the gates' difference never slews through half its equilibrium in boost")
    index = through[-1]
    t_half = time[index] + (level - gate_diff[index]) * (time[index + 1] - time[index]) / (gate_diff[index + 1] - gate_diff[index])
    start = t_half - abs(level) / rate - t.t_enable
    if start < 0:
        raise BenchError(f"the gates slew through half their equilibrium {(t_half - t.t_enable) * 1e6:.3g} us after "
                         "the enable, sooner than the slew rate allows")
    return start


def release_figures(record, t):
    """Largest move of the gates' common mode after the release, from the release run."""
    time, gate_cm = record["time"], record["gate_cm"]
    before = (time > t.t_release - 50e-9) & (time < t.t_release)
    if not np.any(before):
        raise BenchError("the release run has no samples just before the release")
    settled = float(np.mean(gate_cm[before]))
    if settled <= 0:
        raise BenchError(f"the gate common mode sits at {settled:.3g} V before the release")

    # The common mode may settle a little off its boost value, because the CMFB's equilibrium
    # differs between the modes, so the run is judged by whether it spans two time constants
    # of the return after the peak.
    after = time >= t.t_release
    deviation = gate_cm[after] - settled
    peak_index = int(np.argmax(np.abs(deviation)))
    tail_time = time[after][peak_index:] - time[after][peak_index]
    tau = return_time_constant(tail_time, deviation[peak_index:])
    if tau > tail_time[-1] / 2:
        raise BenchError(f"the gate common mode returns with {tau * 1e6:.3g} us after its peak, too slow for the "
                         f"{tail_time[-1] * 1e6:.3g} us that the release run has left")
    return float(deviation[peak_index])


def from_release(record, t_release):
    """The record's columns with times from the release, and a sample at the release itself."""
    time = record["time"]
    if not time[0] < t_release < time[-1]:
        raise BenchError(f"the release run does not span its release at {t_release * 1e6:.4g} us")
    index = int(np.searchsorted(time, t_release))
    moved = {"time": np.concatenate([time[:index] - t_release, [0.0], time[index:] - t_release])}
    for name, values in record.items():
        if name != "time":
            moved[name] = np.concatenate([values[:index], [np.interp(t_release, time, values)], values[index:]])
    if index < len(time) and time[index] == t_release:
        moved = {name: np.delete(values, index + 1) for name, values in moved.items()}
    return moved


def glide_share(time, current):
    """The servo's current as a share of its step from boost to read: 1 before the release, 0 at the end of the run."""
    boost_current = float(np.mean(current[(time > -50e-9) & (time < 0)]))
    read_current = float(np.mean(current[time > 0.95 * time[-1]]))
    step = boost_current - read_current
    if step <= 0:
        raise BenchError(f"the servo draws {boost_current * 1e6:.3g} uA in boost and {read_current * 1e6:.3g} uA "
                         "at the end of the release run, so it never glides down")
    return np.where(time < 0, 1.0, np.clip((current - read_current) / step, 0.0, 1.0))


def kick_charge(time, gate_diff, xy, share, p, span=KICK_SPAN):
    """Charge that the release leaves on the loop capacitance beside the servo's own output current.

    The servo's current comes from the model's pair at the record's x - y, with its current,
    g0 and offset gliding by the share, so what is left is the boost switches' charge and
    whatever the glide puts on the gates apart from the pair. Zero before the release and
    held after span.
    """
    c_loop = hoist_model.loop_capacitance(p.c_diff, p.c_cm)
    current = p.i_tail_read + (p.i_tail_boost - p.i_tail_read) * share
    g0 = p.g0_read + (p.g0_boost - p.g0_read) * share
    offset = p.offset_read + (p.offset_boost - p.offset_read) * share
    output = hoist_model.ota_current(xy - offset, current, g0)
    after = time >= 0
    if np.count_nonzero(after) < 2 or time[after][0] != 0:
        raise BenchError("the kick needs samples from the release on")
    steps = np.diff(time[after]) * (output[after][1:] + output[after][:-1]) / 2
    pushed = np.concatenate([[0.0], np.cumsum(steps)])
    charge = c_loop * (gate_diff[after] - gate_diff[after][0]) + p.front_sign * pushed / 2
    inside = time[after] <= span
    charge = np.where(inside, charge, charge[inside][-1])
    return np.concatenate([np.zeros(np.count_nonzero(~after)), charge])


def release_moves(record, p, t_release, glide=None, kick=None):
    """The model's Release from a release run: drive, glide and kick from the enable on.

    glide and kick come from another run's Release when given, on their own times.
    """
    moved = from_release(record, t_release)
    start = moved["time"] >= T_ENABLE - t_release
    moved = {name: values[start] for name, values in moved.items()}
    time = moved["time"]
    if np.count_nonzero((time > -50e-9) & (time < 0)) == 0:
        raise BenchError("the release run has no samples just before the release")
    gate_gain = p.front_sign * hoist_model.a1(p.gms, p.r_l, p.r_mr, p.r_flex)
    drive = moved["xy"] - gate_gain * (moved["gate_diff"] - p.v_gate)
    if glide is None:
        share = glide_share(time, moved["servo_current"])
    else:
        share = np.where(time < 0, 1.0, np.interp(time, glide.time, glide.glide))
    if kick is None:
        charge = kick_charge(time, moved["gate_diff"], moved["xy"], share, p)
    else:
        charge = np.where(time < 0, 0.0, np.interp(time, kick.time, kick.kick))
    try:
        return Release(time, drive, share, charge)
    except ModelError as error:
        raise BenchError(f"the release run gives no usable release: {error}") from error


def return_time_constant(time, deviation):
    """Time constant of a + b exp(-t / tau) fitted to a return, from its peak at time 0."""
    if len(time) < 10 or time[-1] <= 0:
        raise BenchError("too little of the release run after the common mode's peak")
    span = time[-1]
    start = (deviation[-1], deviation[0] - deviation[-1], span / 5)
    try:
        (offset, amplitude, tau), _ = curve_fit(lambda t, a, b, c: a + b * np.exp(-t / c), time, deviation,
                                               p0=start, bounds=([-np.inf, -np.inf, span / 1e4], [np.inf, np.inf, 1e3 * span]),
                                               maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the common mode's return fits no exponential: {error}") from error
    return float(tau)



# channel runs

def settle_time(time, out, wake, boost, out_boost, window):
    """Boost held: time from the request until out stays within window of out_boost, or None with the reason.

    Only the record before boost falls counts.
    """
    if len(time) < 2 or any(len(values) != len(time) for values in (out, wake, boost)):
        raise MeasureError("the hold run's signals differ in length or are empty")
    if not all(np.all(np.isfinite(values)) for values in (out, wake, boost)):
        raise MeasureError("the hold run holds nan or inf")
    low, high = float(np.min(wake)), float(np.max(wake))
    if high - low <= 0:
        raise MeasureError("the wake request never moves")
    t_request = crossing(time, wake, 0.5 * (low + high), rising=True)
    _, t_release = boost_edges(time, boost)

    held = time < t_release
    error = np.abs(out - out_boost)
    last = np.nonzero(held)[0][-1]
    if error[last] > window:
        return None, f"output still {error[last] * 1e3:.3g} mV off its boost-mode value when boost falls"
    # The output sits near zero while the gates are still down, which is inside the window of a
    # boost-mode output near zero too. A run without an excursion has shown no wake-up at all.
    outside = np.nonzero(held & (time >= t_request) & (error > window))[0]
    if len(outside) == 0:
        return None, "output never leaves the window after the request, so the run shows no wake-up"
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    t_exit = time[index] + (e0 - window) * (time[index + 1] - time[index]) / (e0 - e1)
    return t_exit - t_request, "settled"


def release_error(time, out, boost, out_read, span=ERROR_SPAN):
    """Output error from the read-mode value, signed, where it is largest in the span after boost falls."""
    if len(time) < 2 or len(out) != len(time) or len(boost) != len(time):
        raise MeasureError("the hold run's signals differ in length or are empty")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(boost))):
        raise MeasureError("the hold run holds nan or inf")
    _, t_release = boost_edges(time, boost)
    inside = (time >= t_release) & (time <= t_release + span)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples just after the release")
    error = out[inside] - out_read
    return float(error[np.argmax(np.abs(error))])


def percent_error(model, spice):
    """100 |model - spice| / |spice|: a value of the wrong sign gives over 100."""
    if spice == 0:
        raise BenchError("the transistors' figure is zero, so it has no percent error")
    return 100 * abs(model - spice) / abs(spice)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist and os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_VDD_DIG")):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDD_DIG must be set")
        return 2

    default, short = timing(HOLD_CYCLES), timing(SHORT_HOLD_CYCLES)
    try:
        runs = Runs(folder, header, netlist)
        parameters, release, figures, noise = block_parameters(runs)
        release_short_folder = runs.release("release_short", SHORT_HOLD_CYCLES, T_TONE)
        release_short = release_moves(read_release(os.path.join(release_short_folder, "release.dat")), parameters,
                                      short.t_release, glide=release, kick=release)
        predicted = hoist_model.wake(parameters, default, release, quiet=T_TONE - default.t_release)
        hold = hoist_model.minimum_hold(parameters, default, release, period=CLOCK_PERIOD)
        low, high = hoist_model.band_edges(parameters)
        gain = hoist_model.gain_db(10e6, parameters)
        noise_10meg, total_10meg = hoist_model.input_noise(10e6, parameters, noise["front"],
                                                           noise["second"], noise["servo"])
        _, total_500k = hoist_model.input_noise(500e3, parameters, noise["front"], noise["second"], noise["servo"])
    except (OSError, ValueError, BenchError, ModelError) as error:
        print(f"model: {error}")
        return 1

    p = parameters
    print(f"gms_ms = {p.gms * 1e3:.4g}")
    print(f"r_l_ohm = {p.r_l:.4g}")
    print(f"a1 = {hoist_model.a1(p.gms, p.r_l):.4g}")
    print(f"a1_measured = {figures['a1_measured']:.4g}")
    print(f"a2 = {p.a2:.4g}")
    print(f"f_in_mhz = {p.f_in / 1e6:.4g}")
    print(f"f_xy_mhz = {hoist_model.pole_xy(p.r_l, p.c_x) / 1e6:.4g}")
    print(f"f_out_mhz = {p.f_out / 1e6:.4g}")
    print(f"c_diff_pf = {p.c_diff * 1e12:.4g}")
    print(f"c_cm_pf = {p.c_cm * 1e12:.4g}")
    print(f"g0_read_us = {p.g0_read * 1e6:.4g}")
    print(f"g0_boost_us = {p.g0_boost * 1e6:.4g}")
    print(f"i_tail_read_ua = {p.i_tail_read * 1e6:.4g}")
    print(f"i_tail_boost_ua = {p.i_tail_boost * 1e6:.4g}")
    print(f"v_gate_mv = {p.v_gate * 1e3:.4g}")
    print(f"t_start_us = {p.t_start * 1e6:.4g}")
    print(f"cm_peak_mv = {figures['cm_peak'] * 1e3:.4g}")
    print(f"cm_gain_db = {20 * math.log10(abs(figures['cm_gain'])):.4g}")
    print(f"tau_boost_ns = {predicted.tau_boost * 1e9:.4g}")
    print(f"tau_read_us = {predicted.tau_read * 1e6:.4g}")
    print(f"slew_us = {(predicted.t_slew_end - predicted.t_slew_start) * 1e6:.4g}")
    print(f"kick_fc = {release.kick[-1] * 1e15:.4g}")
    print(f"kick_gate_uv = {release.kick[-1] / hoist_model.loop_capacitance(p.c_diff, p.c_cm) * 1e6:.4g}")
    if hold is None:
        print("min_hold_cycles has no value: the output leaves the window even after 255 cycles")
    else:
        print(f"min_hold_cycles = {hold}")
    print(f"hold_cycles = {HOLD_CYCLES}")
    print(f"short_hold_cycles = {SHORT_HOLD_CYCLES}")
    print(f"gain_10meg_model_db = {gain:.4g}")
    print(f"f_high_model_mhz = {high / 1e6:.4g}")
    print(f"f_low_model_khz = {low / 1e3:.4g}")
    print(f"vn_10meg_model_nv = {math.sqrt(total_10meg) * 1e9:.4g}")
    print(f"vn_500k_model_nv = {math.sqrt(total_500k) * 1e9:.4g}")
    print(f"Model input noise at 10 MHz, of {math.sqrt(total_10meg) * 1e9:.3g} nV/rtHz in all")
    for name, power in sorted(noise_10meg.items(), key=lambda item: -item[1]):
        print(f"  {name:24s} {math.sqrt(power) * 1e9:7.3f} nV/rtHz  {100 * power / total_10meg:6.2f} %")

    # A short-hold wake past the end of the quiet window has no value, as on the transistors,
    # and the channel still runs so that both sides are printed.
    try:
        predicted_short = hoist_model.wake(parameters, short, release_short, quiet=T_TONE - short.t_release)
        short_reason = None
    except ModelError as error:
        predicted_short, short_reason = None, str(error)

    values = {"t_request": T_REQUEST, "t_enable": T_ENABLE}
    try:
        hold_folder = runs.run("hold", "hold", dict(values, t_release=default.t_release, t_stop=T_HOLD_END))
        op = read_op(os.path.join(hold_folder, "op.dat"), ["out_boost", "out_read"])
        held = read_columns(os.path.join(hold_folder, "hold.dat"), ["out", "wake", "boost"])
        settle_spice, settle_reason = settle_time(held["time"], held["out"], held["wake"], held["boost"],
                                                  op["out_boost"], WINDOW)
        release_spice = release_error(held["time"], held["out"], held["boost"], op["out_read"])
        _, t_fall = boost_edges(held["time"], held["boost"])
        start_spice = float(np.interp(t_fall, held["time"], held["out"])) - op["out_read"]

        short_folder = runs.run("short", "short", dict(values, t_release=short.t_release, t_tone=T_TONE,
                                                       t_stop=T_WAKE_END))
        out_read = read_op(os.path.join(short_folder, "op.dat"), ["out_read"])["out_read"]
        wave = read_columns(os.path.join(short_folder, "wake.dat"), ["out", "wake", "boost", "sig"])
        wake_spice, wake_reason = wake_time(wave["time"], wave["out"], wave["wake"], wave["boost"], wave["sig"],
                                            out_read, WINDOW)
        kick_pct = percent_error(predicted.release_error, release_spice)
    except (OSError, BenchError, MeasureError) as error:
        print(f"model: {error}")
        return 1

    print(f"release_step_spice_mv = {(op['out_boost'] - op['out_read']) * 1e3:.4g}")
    print(f"error_at_release_model_mv = {predicted.error_at_release * 1e3:.4g}")
    print(f"error_at_release_spice_mv = {start_spice * 1e3:.4g}")
    print(f"release_error_model_mv = {predicted.release_error * 1e3:.4g}")
    print(f"release_error_spice_mv = {release_spice * 1e3:.4g}")
    print(f"release_kick_error_pct = {kick_pct:.4g}")
    print(f"t_settle_model_us = {predicted.t_settle * 1e6:.4g}")
    if settle_spice is None:
        print(f"t_settle_spice_us has no value: {settle_reason}")
    else:
        print(f"t_settle_spice_us = {settle_spice * 1e6:.4g}")
        print(f"settle_error_pct = {percent_error(predicted.t_settle, settle_spice):.4g}")
    if predicted_short is None:
        print(f"t_wake_model_us has no value: {short_reason}")
    else:
        print(f"gate_error_short_model_mv = {predicted_short.gate_error * 1e3:.4g}")
        print(f"t_wake_model_us = {predicted_short.t_wake * 1e6:.4g}")
    if wake_spice is None:
        print(f"t_wake_spice_us has no value: {wake_reason}")
    else:
        print(f"t_wake_spice_us = {wake_spice * 1e6:.4g}")
    if predicted_short is not None and wake_spice is not None:
        print(f"wake_error_pct = {percent_error(predicted_short.t_wake, wake_spice):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
