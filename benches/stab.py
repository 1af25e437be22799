"""Loop gain of the servo's differential and common-mode loops, in read and boost mode.

The channel top is copied with the servo's sense pins (x, y and the CMFB sense
cm1, cm2) moved to new nets, and a series voltage source closes each break. The
sense pins are gates, so the plain voltage injection T = -returned / injected
is accurate there.

A servo wired with the wrong sign latches in the operating point, where it has
no loop gain to judge. So a bench servo that acts at DC alone (an ideal amplifier
behind a 1e12 H inductor) holds the input stage's outputs equal by moving g1,
and every loop gain is taken about that regulated equilibrium.
"""

import os
import re
import subprocess
import sys

from measure import MeasureError, phase_margin, read_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "hoist_channel.spice")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
SENSE_PINS = ("x", "y", "cm1", "cm2")
STAGE_PINS = ("x", "y", "g1", "g2")


def logical_lines(text):
    """SPICE lines with continuations joined, and whole-line and $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasureError(f"no .subckt {name} in the cell netlist")


def instance(body, cell):
    found = [words for words in body if words[0].lower().startswith("x") and words[-1].lower() == cell]
    if len(found) != 1:
        raise MeasureError(f"the channel top has {len(found)} {cell} instances, not one")
    return found[0]


def broken_top(top_text, servo_ports, stage_ports):
    """The channel top with the servo's sense pins on loop nets, the nets they had, and the input stage's nets."""
    body, header, inside = [], None, False
    for line in logical_lines(top_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "hoist_channel":
            header, inside = words, True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            body.append(words)
    if header is None:
        raise MeasureError("no .subckt hoist_channel in the channel top")

    stage = instance(body, "input_stage")
    if len(stage) - 2 != len(stage_ports):
        raise MeasureError("the input stage instance and its subcircuit differ in port count")
    stage_nets = {pin: stage[1 + stage_ports.index(pin)] for pin in STAGE_PINS}

    servo = instance(body, "servo_ota")
    nets = servo[1:-1]
    if len(nets) != len(servo_ports):
        raise MeasureError("the servo instance and its subcircuit differ in port count")

    driven = {}
    for pin in SENSE_PINS:
        index = servo_ports.index(pin)
        driven[pin] = nets[index]
        nets[index] = f"loop_{pin}"
    servo[1:-1] = nets

    nets_out = sorted(set(driven.values()) | set(stage_nets.values()))
    extra = nets_out + [f"loop_{pin}" for pin in SENSE_PINS]
    lines = [" ".join([".subckt", "hoist_channel_loop"] + header[2:] + extra)]
    lines += [" ".join(words) for words in body]
    lines.append(".ends")
    return "\n".join(lines) + "\n", driven, stage_nets, extra


def deck(header_path, netlist_path, top, driven, stage_nets, extra, folder, logic_high):
    drive_node = {net: f"drive_{net}" for net in extra if not net.startswith("loop_")}
    nodes = [drive_node[net] if not net.startswith("loop_") else f"sense_{net[5:]}" for net in extra]
    lines = [
        "Hoist stab bench: servo loop gains",
        f".include {header_path}",
        f".include {netlist_path}",
        top,
        open(FIXTURE).read(),
        "xchan vdd vccd vss iref en boost inp inn outp outn " + " ".join(nodes) + " hoist_channel_loop",
        "Ven en_drive 0 {vdd_dig}",
        "Vboost boost_drive 0 0",
        "Vsig elem_p elem_sig 0",
    ]
    for pin in SENSE_PINS:
        lines.append(f"Vinject_{pin} sense_{pin} {drive_node[driven[pin]]} dc 0 ac 0")

    # DC-only bench servo: g1 up pulls x down, so g1 - g2 follows +(x - y).
    # A gain of 1e3 leaves x - y near 0.2 mV and still converges.
    sx, sy, sg1, sg2 = (drive_node[stage_nets[pin]] for pin in STAGE_PINS)
    lines.append(f"Bhold hold_out 0 v = v({sg2}) + 1e3 * (v({sx}) - v({sy}))")
    lines.append(f"Lhold hold_out {sg1} 1e12")

    dx, dy = drive_node[driven["x"]], drive_node[driven["y"]]
    d1, d2 = drive_node[driven["cm1"]], drive_node[driven["cm2"]]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for mode, level in (("read", "0"), ("boost", logic_high)):
        control.append(f"alter vboost dc = {level}")

        control += ["alter vinject_x acmag = 0.5", "alter vinject_x acphase = 0",
                    "alter vinject_y acmag = 0.5", "alter vinject_y acphase = 180",
                    "alter vinject_cm1 acmag = 0", "alter vinject_cm2 acmag = 0",
                    "ac dec 20 1 1G",
                    f"let loop = -(v({dx}) - v({dy})) / (v(sense_x) - v(sense_y))",
                    "let re = real(loop)", "let im = imag(loop)",
                    f"wrdata {folder}/loop_servo_{mode}.dat re im"]

        control += ["alter vinject_x acmag = 0", "alter vinject_y acmag = 0",
                    "alter vinject_cm1 acmag = 1", "alter vinject_cm2 acmag = 1",
                    "ac dec 20 1 1G",
                    f"let loop = -(v({d1}) + v({d2})) / (v(sense_cm1) + v(sense_cm2))",
                    "let re = real(loop)", "let im = imag(loop)",
                    f"wrdata {folder}/loop_cmfb_{mode}.dat re im"]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margin(path):
    columns = read_columns(path, ["re", "im"])
    return phase_margin(columns["frequency"], columns["re"] + 1j * columns["im"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    logic_high = os.environ.get("SIGNOFF_VDD_DIG")
    if not (folder and header_path and netlist_path and logic_high):
        print("stab: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD_DIG must be set")
        return 2

    try:
        cells = open(netlist_path).read()
        top, driven, stage_nets, extra = broken_top(open(TOP).read(), subckt_ports(cells, "servo_ota"),
                                                    subckt_ports(cells, "input_stage"))
    except (OSError, MeasureError) as error:
        print(f"stab: {error}")
        return 2

    deck_path = os.path.join(folder, "stab.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(header_path, netlist_path, top, driven, stage_nets, extra, folder, logic_high))
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "stab.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        print(f"stab: ngspice failed (exit {run.returncode}); see stab.log")
        return 1

    figures = {}
    try:
        for loop in ("servo", "cmfb"):
            for mode in ("read", "boost"):
                pm, unity = margin(os.path.join(folder, f"loop_{loop}_{mode}.dat"))
                print(f"pm_{loop}_{mode}_deg = {pm:.4g}")
                print(f"f_unity_{loop}_{mode}_khz = {unity / 1e3:.4g}")
                figures.setdefault(loop, []).append(pm)
    except MeasureError as error:
        print(f"stab: {error}")
        return 1

    print(f"pm_servo_deg = {min(figures['servo']):.4g}")
    print(f"pm_cmfb_deg = {min(figures['cmfb']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
