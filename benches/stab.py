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

import math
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

# Convergence settings, tried in turn. A shunt of 1e12 ohm on every node moved the
# read-mode loop gain at 1 Hz by under 1% and the margins by under 0.1 degree (tt,
# slow_hot and fast_hot).
OPTION_LADDER = ((), (".option rshunt=1e12",))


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


def deck(header_path, netlist_path, top, driven, stage_nets, extra, folder, mode, level, options=(), nodeset=None):
    """The loop deck of one mode, or with nodeset None the seed deck that prints its operating point."""
    drive_node = {net: f"drive_{net}" for net in extra if not net.startswith("loop_")}
    nodes = [drive_node[net] if not net.startswith("loop_") else f"sense_{net[5:]}" for net in extra]
    lines = [
        "Hoist stab bench: servo loop gains",
        f".include {header_path}",
        f".include {netlist_path}",
        top,
        open(FIXTURE).read(),
        "xchan vdd vccd vss iref en boost dir inp inn outp outn " + " ".join(nodes) + " hoist_channel_loop",
        "Ven en_drive 0 {vdd_dig}",
        "Vboost boost_drive 0 0",
        "Vdir dir_drive 0 0",
        "Vsig elem_p elem_sig 0",
    ]
    for pin in SENSE_PINS:
        lines.append(f"Vinject_{pin} sense_{pin} {drive_node[driven[pin]]} dc 0 ac 0")
    lines += options
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # seed: the channel with its own servo closed through the injection sources
    if nodeset is None:
        control += [f"alter vboost dc = {level}", "op", "print all"]
        lines += [".control"] + control + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    # DC-only bench servo: g1 up pulls x down, so g1 - g2 follows +(x - y).
    # A gain of 1e3 leaves x - y near 0.2 mV and still converges.
    sx, sy, sg1, sg2 = (drive_node[stage_nets[pin]] for pin in STAGE_PINS)
    lines.append(f"Bhold hold_out 0 v = v({sg2}) + 1e3 * (v({sx}) - v({sy}))")
    lines.append(f"Lhold hold_out {sg1} 1e12")
    lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(nodeset.items())]

    # Each loop starts from a reset. Solved after an earlier analysis, the operating
    # point failed every homotopy at ff, 3.0 V, 85 C and fell back to a transient one
    # that had not settled, with g1 and g2 at 0.2 V and no loop left to measure.
    dx, dy = drive_node[driven["x"]], drive_node[driven["y"]]
    d1, d2 = drive_node[driven["cm1"]], drive_node[driven["cm2"]]
    loops = (("servo", (0.5, 0.5, 0, 0), f"-(v({dx}) - v({dy})) / (v(sense_x) - v(sense_y))"),
             ("cmfb", (0, 0, 1, 1), f"-(v({d1}) + v({d2})) / (v(sense_cm1) + v(sense_cm2))"))
    for loop, magnitudes, gain in loops:
        control += ["reset", f"alter vboost dc = {level}"]
        for pin, magnitude in zip(SENSE_PINS, magnitudes):
            control.append(f"alter vinject_{pin} acmag = {magnitude}")
        control += ["alter vinject_y acphase = 180",
                    "ac dec 20 1 1G",
                    f"let loop = {gain}",
                    "let re = real(loop)", "let im = imag(loop)",
                    f"wrdata {folder}/loop_{loop}_{mode}.dat re im"]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


NODE_VALUE = re.compile(r"(\S+) = (\S+)")


def operating_point(text):
    """Node voltages from an ngspice 'print all' after 'op', without branch currents."""
    values = {}
    for line in text.splitlines():
        found = NODE_VALUE.fullmatch(line.strip())
        if not found or "#" in found.group(1):
            continue
        try:
            value = float(found.group(2))
        except ValueError as error:
            raise MeasureError(f"unreadable operating point line: {line!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"operating point value is not finite: {line!r}")
        values[found.group(1)] = value
    if not values:
        raise MeasureError("the seed run printed no operating point")
    return values


def run_deck(folder, name, text):
    """Write NAME.sp into folder, run ngspice on it there and keep NAME.log; the exit code and the log."""
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    return run.returncode, output


def simulate(folder, name, text):
    """Run one deck; converged, fallback (an operating point from the transient fallback) or error."""
    status, output = run_deck(folder, name, text)
    if "Transient op started" in output:
        return "fallback", output
    if status != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        print(f"stab: ngspice failed (exit {status}); see {name}.log")
        return "error", output
    return "converged", output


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

    # The read-mode operating point converges by source stepping alone, and which
    # settings let it do so moves with the corner. Each mode is first solved without
    # the bench servo, whose operating point always converged, and that solution is
    # the nodeset of the loop runs. The first rung on which no operating point falls
    # back to ngspice's transient one is used, because that fallback can stop before
    # the read-mode bias has settled (g1 and g2 were left at 0.2 V) or fail.
    for mode, level in (("read", "0"), ("boost", logic_high)):
        for rung, options in enumerate(OPTION_LADDER):
            status, text = simulate(folder, f"seed_{mode}{rung}",
                                    deck(header_path, netlist_path, top, driven, stage_nets, extra, folder,
                                         mode, level, options))
            if status == "error":
                return 1
            if status == "fallback":
                continue
            try:
                seed = operating_point(text)
            except MeasureError as error:
                print(f"stab: {error}")
                return 1
            status, _ = simulate(folder, f"stab_{mode}{rung}",
                                 deck(header_path, netlist_path, top, driven, stage_nets, extra, folder,
                                      mode, level, options, seed))
            if status == "error":
                return 1
            if status == "converged":
                print(f"stab: {mode} mode solved with {' '.join(options) or 'the default options'}")
                break
        else:
            print(f"stab: in {mode} mode every rung fell back to ngspice's transient operating point; see the logs")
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
