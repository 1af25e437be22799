"""Model bench: block runs for the model's parameters, the model, and the channel's wake-up against it."""

import math
import os
import re
import sys

import numpy as np
from scipy.optimize import curve_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import hoist_model  # noqa: E402
from hoist_model import ModelError, Parameters, Timing  # noqa: E402
from measure import MeasureError, crossing, read_columns, wake_time  # noqa: E402
from noise_post import NoiseSummaryError, contributions, read_summary  # noqa: E402
from stab import logical_lines, run_deck, subckt_ports  # noqa: E402

TOP = os.path.join(ROOT, "netlist", "hoist_channel.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")

# bench timing, as the sequencer's: en and boost two clock cycles after the request
TIMING = Timing(t_request=0.2e-6, t_enable=0.25e-6, t_release=2.25e-6, window=5e-3)
EDGE = 200e-12
# the wake bench's window: quiet until the tone, 152.75 us past the release
T_TONE = 155e-6
T_WAKE_END = 155.5e-6
# boost held: 4 us past the settling, many times the slowest boost-mode time constant
T_HELD_END = 6e-6
# block release run: the gate common mode returns with about 25 us at fast_cold, so the run
# spans three and a half of those, at the long benches' 40 ns step limit
T_RELEASE_END = TIMING.t_release + 90e-6

# servo drive: past full steering at the ends, and g0 well under the read-mode loop's unity gain
SERVO_SWEEP = 0.4
F_SERVO = 100.0

# small-signal points
F_LOW_POINT = 1e4
F_FLAT = 100e3
F_CAP = 10e6
NOISE_SWEEP = (1e4, 1e8, 10)

# fixture lines each block deck takes
SUPPLY_LINES = ("vsupply_vdd", "rsupply_vdd", "rsupply_vss", "vsupply_iref", "iref", "rref_out", "cref_out")
ELEMENT_LINES = ("relement_p", "relement_n", "lflex_p", "rflex_p", "lflex_n", "rflex_n", "cpad_p", "cpad_n")
LOAD_LINES = ("cload_p", "cload_n", "rload")


class BenchError(Exception):
    """A block run or a channel run that failed, or a figure that it can't give."""


# netlists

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


def fixture_lines(text, names):
    """Lines of the bench fixture by element name, in the fixture's order."""
    found = {}
    for line in logical_lines(text):
        name = line.split()[0].lower()
        if name in names:
            found[name] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the fixture has no {', '.join(missing)}")
    return [found[name] for name in names]


def wire_loads(top_text, nets):
    """The channel top's estimated wire capacitors on the given nets."""
    lines = []
    for words in subckt_body(top_text, "hoist_channel"):
        if words[0].lower().startswith("cwire_") and words[1].lower() in nets:
            lines.append(" ".join(words))
    return lines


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


def place(name, cell, ports, rename=None):
    rename = rename or {}
    return " ".join([name] + [rename.get(port, port) for port in ports] + [cell])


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

# Block decks place each cell by its own port names and never copy the channel top's instance
# lines, so a wiring fault at the top shows as a disagreement between the model and the channel.
class Decks:
    def __init__(self, header, netlist, vdd, vdd_dig):
        self.header, self.netlist = header, netlist
        self.vdd, self.vdd_dig = vdd, vdd_dig
        with open(netlist) as handle:
            self.cells = handle.read()
        with open(TOP) as handle:
            self.top = handle.read()
        with open(FIXTURE) as handle:
            self.fixture = handle.read()
        self.ports = {cell: subckt_ports(self.cells, cell) for cell in
                      ("bias_gen", "element_bias", "input_bias", "input_stage", "servo_ota", "second_stage",
                       "midpoint_ref")}

    def start(self, title, extra=()):
        return [title, f".include {self.header}", f".include {self.netlist}"] + list(extra)

    def modes(self, boost):
        high = f"{self.vdd:g}"
        return [f"Ven_hv en_hv 0 {high}", "Ven_hv_b en_hv_b 0 0", "Vdir_hv dir_hv 0 0", f"Vdir_hv_b dir_hv_b 0 {high}",
                f"Vboost_hv boost_hv 0 {high if boost else 0}", f"Vboost_hv_b boost_hv_b 0 {0 if boost else high}"]

    def alter_boost(self, boost):
        high = f"{self.vdd:g}"
        return [f"alter vboost_hv dc = {high if boost else 0}", f"alter vboost_hv_b dc = {0 if boost else high}"]

    def front_cells(self):
        return [place("xbias", "bias_gen", self.ports["bias_gen"]),
                place("xmid", "midpoint_ref", self.ports["midpoint_ref"]),
                place("xelement", "element_bias", self.ports["element_bias"]),
                place("xinput_bias", "input_bias", self.ports["input_bias"]),
                place("xinput", "input_stage", self.ports["input_stage"])]

    def front(self):
        lines = self.start("Hoist model bench: input stage and its bias in read mode")
        lines += fixture_lines(self.fixture, SUPPLY_LINES + ELEMENT_LINES)
        lines += ["Vsig elem_p elem_sig dc 0 ac 0"] + self.modes(boost=False) + self.front_cells()
        lines += wire_loads(self.top, {"inp", "inn", "x", "y", "g1", "g2", "vcm"})
        lines += [
            # DC-only gate hold in place of the servo: g1 up pulls x down, so g1 - g2 follows +(x - y),
            # and the gate common mode sits at vcm, where the servo's CMFB puts it
            "Bhold hold_out 0 v = 1e3 * (v(x) - v(y))",
            "Lhold hold_out gate_diff 1e12",
            "Chold gate_diff 0 1",
            "Vgate_diff gate_diff_ac gate_diff dc 0 ac 0",
            "Vgate_cm gate_cm_ac 0 dc 0 ac 0",
            "Bg1 g1 0 v = v(vcm) + v(gate_diff_ac) / 2 + v(gate_cm_ac)",
            "Bg2 g2 0 v = v(vcm) - v(gate_diff_ac) / 2 + v(gate_cm_ac)",
            "Iprobe_x 0 x dc 0 ac 0",
            "Iprobe_in inn inp dc 0 ac 0",
        ]
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                   "let v_gate = v(g1) - v(g2)", "let x_dc = v(x)", "let y_dc = v(y)",
                   "let vcm_dc = v(vcm)", "let inp_dc = v(inp)", "let inn_dc = v(inn)",
                   "wrdata model_front_op.dat v_gate x_dc y_dc vcm_dc inp_dc inn_dc"]
        sweeps = (("signal", "alter vsig acmag = 1", "v(x) - v(y)", "alter vsig acmag = 0"),
                  ("zx", "alter iprobe_x acmag = 1", "v(x)", "alter iprobe_x acmag = 0"),
                  ("zin", "alter iprobe_in acmag = 1", "v(inp) - v(inn)", "alter iprobe_in acmag = 0"),
                  ("gate_diff", "alter vgate_diff acmag = 1", "v(x) - v(y)", "alter vgate_diff acmag = 0"),
                  ("gate_cm", "alter vgate_cm acmag = 1", "v(x) - v(y)", "alter vgate_cm acmag = 0"))
        for name, on, measured, off in sweeps:
            control += [on, "ac dec 20 1e4 2e9", f"let re = real({measured})", f"let im = imag({measured})",
                        f"wrdata model_front_{name}.dat re im", off]
        control += noise_lines("alter vsig acmag = 1", "v(x,y)", "vsig", "model_front_noise.dat")
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"

    def second(self, x_dc, y_dc):
        lines = self.start("Hoist model bench: second stage into the next-stage load")
        lines += fixture_lines(self.fixture, SUPPLY_LINES + LOAD_LINES) + self.modes(boost=False)
        lines += [place("xbias", "bias_gen", self.ports["bias_gen"]),
                  place("xsecond", "second_stage", self.ports["second_stage"])]
        lines += wire_loads(self.top, {"outp", "outn", "ibn_ss"})
        lines += ["Vdrive drive 0 dc 0 ac 1",
                  f"Bx x_source 0 v = {x_dc:.9g} + v(drive) / 2", "Vprobe_x x_source x 0",
                  f"By y_source 0 v = {y_dc:.9g} - v(drive) / 2", "Vprobe_y y_source y 0"]
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "ac dec 20 1e4 2e9",
                   "let re = real(v(outp) - v(outn))", "let im = imag(v(outp) - v(outn))",
                   "let yre = real(i(vprobe_x)) * 2", "let yim = imag(i(vprobe_x)) * 2",
                   "wrdata model_second_ac.dat re im yre yim"]
        control += noise_lines("", "v(outp,outn)", "vdrive", "model_second_noise.dat")
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"

    def servo(self, x_dc, vcm_dc, v_gate):
        lines = self.start("Hoist model bench: servo OTA with its outputs held at the channel's operating point")
        lines += fixture_lines(self.fixture, SUPPLY_LINES) + self.modes(boost=True)
        lines += [place("xbias", "bias_gen", self.ports["bias_gen"]),
                  place("xservo", "servo_ota", self.ports["servo_ota"], {"cm1": "g1", "cm2": "g2"})]
        lines += wire_loads(self.top, {"x", "y", "g1", "g2", "vcm", "ibn_ota"})
        lines += ["Vdrive drive 0 dc 0 ac 0",
                  f"Bx x_source 0 v = {x_dc:.9g} + v(drive) / 2", "Vprobe_x x_source x 0",
                  f"By y_source 0 v = {x_dc:.9g} - v(drive) / 2", "Vprobe_y y_source y 0",
                  f"Vvcm vcm 0 {vcm_dc:.9g}",
                  # the noise output needs a voltage, so the held gates sit behind noiseless 100 ohm
                  f"Vg1 g1_hold 0 {vcm_dc + v_gate / 2:.9g}", "Vprobe_g1 g1_hold g1_probe 0",
                  "Rhold_g1 g1_probe g1 100 noisy=0",
                  f"Vg2 g2_hold 0 {vcm_dc - v_gate / 2:.9g}", "Vprobe_g2 g2_hold g2_probe 0",
                  "Rhold_g2 g2_probe g2 100 noisy=0"]
        # current that the servo drives into g1 and out of g2
        current = "let i_out = (i(vprobe_g2) - i(vprobe_g1)) / 2"
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alter vdrive acmag = 1"]
        for mode, boost in (("boost", True), ("read", False)):
            # Each point of a DC sweep needs gmin stepping here, so the sweep is coarse and g0 comes from .ac.
            control += self.alter_boost(boost)
            control += [f"dc vdrive {-SERVO_SWEEP:g} {SERVO_SWEEP:g} {SERVO_SWEEP / 4:g}", current,
                        f"wrdata model_servo_dc_{mode}.dat i_out",
                        f"ac lin 1 {F_SERVO:g} {F_SERVO:g}", current, "let g0 = 2 * real(i_out)",
                        f"wrdata model_servo_g0_{mode}.dat g0"]
        control += ["ac dec 20 1e4 2e9", "let yre = real(i(vprobe_x)) * 2", "let yim = imag(i(vprobe_x)) * 2",
                    "wrdata model_servo_ac.dat yre yim"]
        control += noise_lines("", "v(g1,g2)", "vdrive", "model_servo_noise.dat")
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"

    def capacitors(self):
        """The servo's MIM capacitors on g1 and g2 alone, driven differentially and in common."""
        lines = self.start("Hoist model bench: loop capacitors of the servo")
        for words in mim_lines(self.cells, "servo_ota", {"g1", "g2"}):
            nets = [net if net.lower() in ("g1", "g2") else "0" for net in words[1:3]]
            lines.append(" ".join([words[0]] + nets + words[3:]))
        lines += ["Vg1 g1 0 dc 0 ac 0", "Vg2 g2 0 dc 0 ac 0"]
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   "alter vg1 acmag = 0.5", "alter vg2 acmag = 0.5", "alter vg2 acphase = 180",
                   f"ac lin 1 {F_CAP:g} {F_CAP:g}", "let c_loop = -imag(i(vg1)) / (2 * pi * real(frequency))",
                   "wrdata model_caps_loop.dat c_loop",
                   "alter vg2 acphase = 0", "alter vg1 acmag = 1", "alter vg2 acmag = 1",
                   f"ac lin 1 {F_CAP:g} {F_CAP:g}", "let c_common = -imag(i(vg1)) / (2 * pi * real(frequency))",
                   "wrdata model_caps_common.dat c_common"]
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"

    def release(self):
        """Front end and servo from power-down, with boost held and then released."""
        lines = self.start("Hoist model bench: bias start and release of the front end and servo")
        lines += fixture_lines(self.fixture, SUPPLY_LINES + ELEMENT_LINES) + ["Vsig elem_p elem_sig 0"]
        t_on, t_off, high = TIMING.t_enable, TIMING.t_release, f"{self.vdd:g}"
        rise = f"pwl(0 0 {t_on:g} 0 {t_on + EDGE:g} {high})"
        fall = f"pwl(0 {high} {t_on:g} {high} {t_on + EDGE:g} 0)"
        lines += [f"Ven_hv en_hv 0 {rise}", f"Ven_hv_b en_hv_b 0 {fall}",
                  f"Vboost_hv boost_hv 0 pwl(0 0 {t_on:g} 0 {t_on + EDGE:g} {high} {t_off:g} {high} {t_off + EDGE:g} 0)",
                  f"Vboost_hv_b boost_hv_b 0 pwl(0 {high} {t_on:g} {high} {t_on + EDGE:g} 0 {t_off:g} 0 "
                  f"{t_off + EDGE:g} {high})", "Vdir_hv dir_hv 0 0", f"Vdir_hv_b dir_hv_b 0 {high}"]
        lines += self.front_cells()
        lines.append(place("xservo", "servo_ota", self.ports["servo_ota"], {"cm1": "g1", "cm2": "g2"}))
        lines += wire_loads(self.top, set(self.ports["servo_ota"]) | set(self.ports["input_stage"]))
        lines += pacing(t_on, t_off)
        control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save g1 g2 inp inn",
                   f"tran 1n {T_RELEASE_END:g} 0 40n",
                   "let gate_cm = (v(g1) + v(g2)) / 2", "let element = (v(inp) - v(inn)) / 40",
                   "wrdata model_release.dat gate_cm element"]
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"

    def channel(self, held):
        """The channel with the bench fixture, en and boost from bench pulses timed as the sequencer's."""
        t = TIMING
        title = "Hoist model bench: channel wake-up with boost held" if held else \
            "Hoist model bench: channel wake-up, quiet window and tone"
        lines = self.start(title, [f".include {TOP}", f".include {FIXTURE}"])
        lines.append("xchan vdd vccd vss iref en boost dir inp inn outp outn hoist_channel")
        lines.append("Vdir dir_drive 0 0")
        lines.append(f"Vwake wake_request 0 pwl(0 0 {t.t_request:g} 0 {t.t_request + EDGE:g} {self.vdd_dig:g})")
        lines.append(f"Ven en_drive 0 dc {self.vdd_dig:g} pwl(0 0 {t.t_enable:g} 0 {t.t_enable + EDGE:g} {self.vdd_dig:g})")
        if held:
            lines.append(f"Vboost boost_drive 0 dc {self.vdd_dig:g} "
                         f"pwl(0 0 {t.t_enable:g} 0 {t.t_enable + EDGE:g} {self.vdd_dig:g})")
            lines.append("Vsig elem_p elem_sig 0")
            control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                       "op", "let out_boost = v(outp) - v(outn)", "wrdata model_held_op.dat out_boost",
                       "save outp outn wake_request", f"tran 1n {T_HELD_END:g} 0 2n",
                       "let out = v(outp) - v(outn)", "let wake = v(wake_request)",
                       "wrdata model_held.dat out wake"]
        else:
            lines.append(f"Vboost boost_drive 0 dc 0 pwl(0 0 {t.t_enable:g} 0 {t.t_enable + EDGE:g} {self.vdd_dig:g} "
                         f"{t.t_release:g} {self.vdd_dig:g} {t.t_release + EDGE:g} 0)")
            lines.append(f"Vsig elem_p elem_sig dc 0 sin(0 0.5m 10Meg {T_TONE:g})")
            lines += pacing(t.t_enable, t.t_release)
            control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                       "op", "let out_read = v(outp) - v(outn)", "wrdata model_wake_op.dat out_read",
                       "save outp outn wake_request boost_drive elem_p elem_sig",
                       f"tran 1n {T_WAKE_END:g} 0 40n",
                       "let out = v(outp) - v(outn)", "let wake = v(wake_request)", "let boost = v(boost_drive)",
                       "let sig = v(elem_p) - v(elem_sig)", "wrdata model_wake.dat out wake boost sig"]
        return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def noise_lines(setup, output, source, path):
    start, stop, points = NOISE_SWEEP
    lines = [setup] if setup else []
    # squared densities keep the contributions additive, as the noise bench writes them
    return lines + ["set sqrnoise", f"noise {output} {source} dec {points} {start:g} {stop:g} 1",
                    "setplot previous", f"wrdata {path} all", "unset sqrnoise"]


def pacing(t_on, t_off):
    """Breakpoints every 2 ns from the enable to 0.5 us past the release, as the wake bench paces its steps."""
    pace = 2e-9
    count = int(math.ceil((t_off - t_on + 0.5e-6) / (4 * pace)))
    return [f"Vpace pace 0 pulse(0 1 {t_on:g} {pace:g} {pace:g} {pace:g} {4 * pace:g} {count})", "Rpace pace 0 1k"]


# runs

def run(folder, name, text):
    status, log = run_deck(folder, name, text)
    if status != 0 or re.search(r"^\s*error|singular matrix|timestep too small", log,
                                re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}.sp (exit {status}); see {name}.log")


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


def block_parameters(folder, decks):
    """Every model parameter from the block runs at this corner, with the figures the model doesn't use."""
    run(folder, "model_front", decks.front())
    op = read_op(os.path.join(folder, "model_front_op.dat"), ["v_gate", "x_dc", "y_dc", "vcm_dc"])
    if abs(op["x_dc"] - op["y_dc"]) > 1e-3:
        raise BenchError(f"the gate hold left x - y at {op['x_dc'] - op['y_dc']:.3g} V")

    f, signal = read_complex(os.path.join(folder, "model_front_signal.dat"))
    _, z_x = read_complex(os.path.join(folder, "model_front_zx.dat"))
    _, z_in = read_complex(os.path.join(folder, "model_front_zin.dat"))
    _, gate_diff = read_complex(os.path.join(folder, "model_front_gate_diff.dat"))
    _, gate_cm = read_complex(os.path.join(folder, "model_front_gate_cm.dat"))

    r_l = abs(at(f, z_x, F_FLAT))
    element = hoist_model.R_MR + hoist_model.R_FLEX
    z_stage = 1 / (1 / at(f, z_in, F_FLAT) - 1 / element)
    gms = 2 / z_stage.real
    loop_current = signal / (2 * z_x)
    f_in = corner_3db(f, loop_current, F_FLAT)
    c_x_front = at(f, 1 / z_x, F_CAP).imag / (2 * math.pi * F_CAP)
    front_sign = math.copysign(1.0, at(f, gate_diff, F_FLAT).real)
    cm_gain = at(f, gate_cm, F_LOW_POINT).real

    run(folder, "model_second", decks.second(op["x_dc"], op["y_dc"]))
    f2, a2_sweep = read_complex(os.path.join(folder, "model_second_ac.dat"))
    _, y_second = read_complex(os.path.join(folder, "model_second_ac.dat"), ("yre", "yim"))
    a2 = at(f2, a2_sweep, hoist_model.F_MID)
    f_out = corner_3db(f2, a2_sweep, hoist_model.F_MID)
    c_second = at(f2, y_second, F_CAP).imag / (2 * math.pi * F_CAP)

    run(folder, "model_servo", decks.servo(op["x_dc"], op["vcm_dc"], op["v_gate"]))
    g0_boost, i_tail_boost, offset_boost = servo_transfer(os.path.join(folder, "model_servo_dc_boost.dat"),
                                                          os.path.join(folder, "model_servo_g0_boost.dat"))
    g0_read, i_tail_read, offset_read = servo_transfer(os.path.join(folder, "model_servo_dc_read.dat"),
                                                       os.path.join(folder, "model_servo_g0_read.dat"))
    f3, y_servo = read_complex(os.path.join(folder, "model_servo_ac.dat"), ("yre", "yim"))
    c_servo = at(f3, y_servo, F_CAP).imag / (2 * math.pi * F_CAP)

    run(folder, "model_caps", decks.capacitors())
    c_loop = read_op(os.path.join(folder, "model_caps_loop.dat"), ["c_loop"])["c_loop"]
    c_cm = read_op(os.path.join(folder, "model_caps_common.dat"), ["c_common"])["c_common"]
    c_diff = c_loop - c_cm / 2

    run(folder, "model_release", decks.release())
    t_start, cm_move, cm_peak = release_figures(os.path.join(folder, "model_release.dat"))

    parameters = Parameters(
        gms=gms, r_l=r_l, f_in=f_in, c_x=c_x_front + c_second + c_servo, front_sign=front_sign,
        a2=a2.real, f_out=f_out, c_diff=c_diff, c_cm=c_cm,
        g0_read=g0_read, g0_boost=g0_boost, i_tail_read=i_tail_read, i_tail_boost=i_tail_boost,
        offset_read=offset_read, offset_boost=offset_boost,
        v_gate=op["v_gate"], t_start=t_start, cm_gain=cm_gain)
    figures = {"a1_measured": abs(at(f, signal, F_FLAT)), "cm_peak": cm_peak, "cm_move": cm_move}

    roles = input_stage_roles(decks.cells)
    frequencies, front = noise_table(os.path.join(folder, "model_front_noise.dat"), roles, noise_group)
    _, second = noise_table(os.path.join(folder, "model_second_noise.dat"), roles, lambda device, _: "total")
    _, servo = noise_table(os.path.join(folder, "model_servo_noise.dat"), roles, lambda device, _: "total")
    # a group without noise (dummy devices) adds nothing, but negative noise is the kit's fully-on switch
    for name, densities in list(front.items()) + [("second stage", second["total"]), ("servo", servo["total"])]:
        if np.any(densities < 0):
            raise BenchError(f"noise group {name} has a negative density")
    noise = {
        "front": {name: hoist_model.log_interpolated(frequencies, densities) for name, densities in front.items()
                  if np.any(densities > 0)},
        "second": hoist_model.log_interpolated(frequencies, second["total"]),
        "servo": hoist_model.log_interpolated(frequencies, servo["total"]),
    }
    return parameters, figures, noise


def release_figures(path):
    """Bias start, the gate common mode's move after the release and its largest deviation, from the release run."""
    try:
        columns = read_columns(path, ["gate_cm", "element"])
    except MeasureError as error:
        raise BenchError(str(error)) from error
    time, gate_cm = columns["time"], columns["gate_cm"]
    t = TIMING

    before = (time > t.t_release - 50e-9) & (time < t.t_release)
    if not np.any(before):
        raise BenchError("the release run has no samples just before the release")
    settled = float(np.mean(gate_cm[before]))
    if settled <= 0:
        raise BenchError(f"the gate common mode sits at {settled:.3g} V before the release")

    # last rise through 90% of the settled common mode before the release
    level = 0.9 * settled
    boost = time < t.t_release
    rising = np.nonzero(boost[1:] & (gate_cm[:-1] < level) & (gate_cm[1:] >= level))[0]
    if len(rising) == 0:
        raise BenchError("the gate common mode never comes up in boost")
    index = rising[-1]
    t_up = time[index] + (level - gate_cm[index]) * (time[index + 1] - time[index]) / (gate_cm[index + 1] - gate_cm[index])

    # The common mode's move after the release. It may settle a little off its boost value,
    # because the CMFB's equilibrium differs between the modes, so the run is judged by
    # whether it spans two time constants of the return after the peak.
    after = time >= t.t_release
    deviation = gate_cm[after] - settled
    peak_index = int(np.argmax(np.abs(deviation)))
    peak = float(deviation[peak_index])
    tail_time = time[after][peak_index:] - time[after][peak_index]
    tau = return_time_constant(tail_time, deviation[peak_index:])
    if tau > tail_time[-1] / 2:
        raise BenchError(f"the gate common mode returns with {tau * 1e6:.3g} us after its peak, too slow for the "
                         f"{tail_time[-1] * 1e6:.3g} us that the release run has left")
    return t_up - t.t_enable, (time[after] - t.t_release, deviation), peak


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


def settle_time(time, out, wake, out_boost, window):
    """Boost held: time from the request until out stays within window of out_boost, or None with the reason."""
    if len(time) < 2 or len(out) != len(time) or len(wake) != len(time):
        raise MeasureError("the held run's signals differ in length or are empty")
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(wake))):
        raise MeasureError("the held run holds nan or inf")
    low, high = float(np.min(wake)), float(np.max(wake))
    if high - low <= 0:
        raise MeasureError("the wake request never moves")
    t_request = crossing(time, wake, 0.5 * (low + high), rising=True)

    error = np.abs(out - out_boost)
    if error[-1] > window:
        return None, f"output still {error[-1] * 1e3:.3g} mV off its boost-mode value at {time[-1] * 1e6:.3g} us"
    # The output sits near zero while the gates are still down, which is inside the window of a
    # boost-mode output near zero too. A run without an excursion has shown no wake-up at all.
    outside = np.nonzero((time >= t_request) & (error > window))[0]
    if len(outside) == 0:
        return None, "output never leaves the window after the request, so the run shows no wake-up"
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    t_exit = time[index] + (e0 - window) * (time[index + 1] - time[index]) / (e0 - e1)
    return t_exit - t_request, "settled"


def percent_error(model, spice):
    return 100 * abs(model - spice) / spice


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    vdd_dig = os.environ.get("SIGNOFF_VDD_DIG")
    if not (folder and header and netlist and vdd and vdd_dig):
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDD_DIG must be set")
        return 2

    try:
        decks = Decks(header, netlist, float(vdd), float(vdd_dig))
        parameters, figures, noise = block_parameters(folder, decks)
        predicted = hoist_model.wake(parameters, figures["cm_move"], TIMING)
        hold = hoist_model.minimum_hold(parameters, figures["cm_move"], TIMING)
        low, high = hoist_model.band_edges(parameters)
        gain = hoist_model.gain_db(10e6, parameters)
        noise_10meg, total_10meg = hoist_model.input_noise(10e6, parameters, noise["front"],
                                                           noise["second"], noise["servo"])
        _, total_500k = hoist_model.input_noise(500e3, parameters, noise["front"], noise["second"], noise["servo"])
    except (OSError, ValueError, BenchError, ModelError) as error:
        print(f"model: {error}")
        return 1

    p = parameters
    a_1 = hoist_model.a1(p.gms, p.r_l)
    print(f"gms_ms = {p.gms * 1e3:.4g}")
    print(f"r_l_ohm = {p.r_l:.4g}")
    print(f"a1 = {a_1:.4g}")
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
    print(f"cm_gain_db = {20 * math.log10(abs(p.cm_gain)):.4g}")
    print(f"tau_boost_ns = {predicted.tau_boost * 1e9:.4g}")
    print(f"tau_read_us = {predicted.tau_read * 1e6:.4g}")
    print(f"slew_us = {(predicted.t_slew_end - predicted.t_slew_start) * 1e6:.4g}")
    print(f"release_step_model_mv = {predicted.release_step * 1e3:.4g}")
    if hold is None:
        print("min_hold_cycles has no value: the output leaves the window even after 255 cycles")
    else:
        print(f"min_hold_cycles = {hold}")
    print(f"gain_10meg_model_db = {gain:.4g}")
    print(f"f_high_model_mhz = {high / 1e6:.4g}")
    print(f"f_low_model_khz = {low / 1e3:.4g}")
    print(f"vn_10meg_model_nv = {math.sqrt(total_10meg) * 1e9:.4g}")
    print(f"vn_500k_model_nv = {math.sqrt(total_500k) * 1e9:.4g}")
    print(f"Model input noise at 10 MHz, of {math.sqrt(total_10meg) * 1e9:.3g} nV/rtHz in all")
    for name, power in sorted(noise_10meg.items(), key=lambda item: -item[1]):
        print(f"  {name:24s} {math.sqrt(power) * 1e9:7.3f} nV/rtHz  {100 * power / total_10meg:6.2f} %")

    try:
        run(folder, "model_held", decks.channel(held=True))
        out_boost = read_op(os.path.join(folder, "model_held_op.dat"), ["out_boost"])["out_boost"]
        held = read_columns(os.path.join(folder, "model_held.dat"), ["out", "wake"])
        settle_spice, settle_reason = settle_time(held["time"], held["out"], held["wake"], out_boost, TIMING.window)

        run(folder, "model_wake", decks.channel(held=False))
        out_read = read_op(os.path.join(folder, "model_wake_op.dat"), ["out_read"])["out_read"]
        wave = read_columns(os.path.join(folder, "model_wake.dat"), ["out", "wake", "boost", "sig"])
        wake_spice, wake_reason = wake_time(wave["time"], wave["out"], wave["wake"], wave["boost"], wave["sig"],
                                            out_read, TIMING.window)
    except (OSError, BenchError, MeasureError) as error:
        print(f"model: {error}")
        return 1

    print(f"release_step_spice_mv = {(out_boost - out_read) * 1e3:.4g}")
    print(f"t_settle_model_us = {predicted.t_settle * 1e6:.4g}")
    if settle_spice is None:
        print(f"t_settle_spice_us has no value: {settle_reason}")
    else:
        print(f"t_settle_spice_us = {settle_spice * 1e6:.4g}")
        print(f"settle_error_pct = {percent_error(predicted.t_settle, settle_spice):.4g}")
    print(f"t_wake_model_us = {predicted.t_wake * 1e6:.4g}")
    if wake_spice is None:
        print(f"t_wake_spice_us has no value: {wake_reason}")
    else:
        print(f"t_wake_spice_us = {wake_spice * 1e6:.4g}")
        print(f"wake_error_pct = {percent_error(predicted.t_wake, wake_spice):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
