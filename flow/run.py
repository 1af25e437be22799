"""Stock ORFS flow of the wake sequencer on sky130hd, then sign-off timing at the slow and fast corners."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = "wake_sequencer"
PLATFORM = "sky130hd"
CORES = 2
LIBRARIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")

# the corners of flow/config.mk, timed one at a time
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# crossings timed only by make crossed: slow cold, where a low supply can make cells
# slower than hot, and fast hot
CROSSED = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

# power-down at the fast hot end of the logic supply
IDLE_LIBRARY = "sky130_fd_sc_hd__ff_100C_1v95.lib"
IDLE_VOLTS = 1.95

# every path group that the sequencer must show, in both checks
GROUPS = ("clk", "gated clock", "asynchronous")

# the synchronisers' first stages take wake and dir, which are asynchronous and false-pathed
FREE_ENDPOINT = re.compile(r"(wake|dir)_meta\S*/D")
UNCONSTRAINED = re.compile(r"Warning: There (?:is 1 unconstrained endpoint|are (\d+) unconstrained endpoints)\.")


class FlowError(Exception):
    """A step that failed, or a report that can't give its figure."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(report_path, log_path):
    """Detailed-routing DRC count, from the report and the router's log, which must agree."""
    report = read_text(report_path)
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and listed == 0:
        raise FlowError(f"{report_path} holds no violation the parser knows")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path} gives no final violation count")
    logged = int(counts[-1])
    if logged != listed:
        raise FlowError(f"the router logged {logged} violations and its report lists {listed}")
    return logged


def antenna_violations(text):
    """Net and pin antenna counts of one check_antennas run."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("the antenna check did not report exactly one net and one pin count")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FlowError(f"antenna check: {nets[0]} net and {pins[0]} pin violations")
    return int(nets[0])


ENDPOINT = re.compile(r"(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)")
GROUP = re.compile(r"(min_delay/hold|max_delay/setup) group (.+)")
TABLE = re.compile(r"\s*Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+")
WORST = re.compile(r"worst slack (max|min) (-?\d+\.\d+)")


def corner_slack(text):
    """Worst slack of setup, hold, recovery, removal and clock gating from one sta.tcl run."""
    slacks, worst, group, unannotated, free, done = {}, {}, None, None, [], False
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip() or TABLE.fullmatch(line):
            continue
        if done:
            raise FlowError(f"sta printed after its end: {line!r}")

        header = GROUP.fullmatch(line)
        endpoint = ENDPOINT.fullmatch(line)
        bound = WORST.fullmatch(line)
        if header:
            group = ("max" if header.group(1).startswith("max") else "min", header.group(2))
            if group in slacks:
                raise FlowError(f"sta reported the group {group[1]} ({group[0]}) twice")
            slacks[group] = None
        elif endpoint:
            if group is None or slacks[group] is not None:
                raise FlowError(f"sta endpoint outside a group: {line!r}")
            required, actual, slack = (float(endpoint.group(n)) for n in (2, 3, 4))
            expected = actual - required if group[0] == "min" else required - actual
            if abs(expected - slack) > 0.0015 or (slack < 0) != (endpoint.group(5) == "VIOLATED"):
                raise FlowError(f"sta endpoint line does not add up: {line!r}")
            slacks[group] = slack
        elif bound:
            if bound.group(1) in worst:
                raise FlowError(f"sta gave the worst {bound.group(1)} slack twice")
            worst[bound.group(1)] = float(bound.group(2))
        elif line.startswith("hoist_sta unannotated_nets "):
            unannotated = int(line.split()[-1])
        elif line.startswith("hoist_sta unannotated driver "):
            continue
        elif UNCONSTRAINED.fullmatch(line):
            count = int(UNCONSTRAINED.fullmatch(line).group(1) or 1)
            for _ in range(count):
                if index >= len(lines) or not FREE_ENDPOINT.fullmatch(lines[index].strip()):
                    raise FlowError("sta found an unconstrained endpoint other than the synchroniser inputs")
                free.append(lines[index].strip())
                index += 1
        elif line == "hoist_sta done":
            done = True
        else:
            raise FlowError(f"unparsed sta line: {line!r}")

    if not done:
        raise FlowError("sta did not run to its end")
    if unannotated is None:
        raise FlowError("sta gave no count of nets without parasitics")
    if unannotated:
        raise FlowError(f"{unannotated} nets with loads have no parasitics")
    for kind in ("max", "min"):
        for name in GROUPS:
            if slacks.get((kind, name)) is None:
                raise FlowError(f"sta timed no {name} path ({kind})")
        if kind not in worst:
            raise FlowError(f"sta gave no worst {kind} slack")
        group_worst = min(slack for (check, _), slack in slacks.items() if check == kind)
        if abs(group_worst - worst[kind]) > 0.0015:
            raise FlowError(f"worst {kind} slack {worst[kind]} differs from its groups' {group_worst}")
    return min(worst.values()), slacks


POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")


def idle_power(text):
    """Total power in watts from one idle_power.tcl run."""
    if "hoist_power done" not in text.splitlines():
        raise FlowError("the power report did not run to its end")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"the power report holds {len(totals)} total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError as error:
        raise FlowError(f"unreadable power total: {totals[0]}") from error
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the power total {total} does not add up")
    return total


def run(command, log_path, environment=None):
    """Run one step with its output in log_path; fail with its tail."""
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from error
    if result.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise FlowError(f"{' '.join(command)} exited with {result.returncode}:\n" + "\n".join(tail))
    return read_text(log_path)


def main(crossed=False):
    start = time.monotonic()
    corners = dict(CORNERS, **CROSSED) if crossed else CORNERS
    for tool in ("make", "yosys", "openroad", "klayout", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for library in (*corners.values(), IDLE_LIBRARY):
        if not os.path.isfile(os.path.join(LIBRARIES, library)):
            raise FlowError(f"no Liberty {library} under {LIBRARIES}")

    # stock flow, from a clean folder
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}"], os.path.join(WORK, "orfs.log"))

    results = os.path.join(WORK, "results", PLATFORM, DESIGN, "base")
    reports = os.path.join(WORK, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(WORK, "logs", PLATFORM, DESIGN, "base")

    # routing DRC and antennas of the final design
    routing = route_violations(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.log"))
    antenna_script = os.path.join(WORK, "antenna.tcl")
    with open(antenna_script, "w") as handle:
        handle.write(f"read_db {os.path.join(results, '6_final.odb')}\n"
                     f"check_antennas -report_file {os.path.join(WORK, 'antenna.rpt')}\n")
    antenna_log = run(["openroad", "-no_splash", "-exit", "-threads", "1", antenna_script],
                      os.path.join(WORK, "antenna.log"))
    antennas = antenna_violations(antenna_log)

    # sign-off timing, one corner loaded at a time
    slack = {}
    for corner, library in corners.items():
        environment = dict(os.environ,
                           STA_LIBERTY=os.path.join(LIBRARIES, library),
                           STA_NETLIST=os.path.join(results, "6_final.v"),
                           STA_SDC=os.path.join(results, "6_final.sdc"),
                           STA_SPEF=os.path.join(results, "6_final.spef"),
                           STA_PATHS=os.path.join(WORK, f"sta_{corner}_paths.rpt"))
        text = run(["sta", "-no_splash", "-exit", os.path.join(FLOW, "sta.tcl")],
                   os.path.join(WORK, f"sta_{corner}.log"), environment)
        slack[corner], groups = corner_slack(text)
        for (check, group), value in sorted(groups.items()):
            print(f"{corner} {check} {group}: {value:.3f} ns")

    # clock-tree power while the state clock is stopped
    environment = dict(os.environ,
                       STA_LIBERTY=os.path.join(LIBRARIES, IDLE_LIBRARY),
                       STA_NETLIST=os.path.join(results, "6_final.v"),
                       STA_SDC=os.path.join(results, "6_final.sdc"),
                       STA_SPEF=os.path.join(results, "6_final.spef"))
    text = run(["sta", "-no_splash", "-exit", os.path.join(FLOW, "idle_power.tcl")],
               os.path.join(WORK, "idle_power.log"), environment)
    watts = idle_power(text)
    print(f"power-down with the clock running, {IDLE_LIBRARY}: "
          f"{watts * 1e6:.2f} uW, {watts / IDLE_VOLTS * 1e6:.2f} uA from {IDLE_VOLTS} V")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"routing DRC {routing}, antenna {antennas}; "
          f"wall {time.monotonic() - start:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"violations = {routing + antennas}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    for corner in CROSSED if crossed else ():
        print(f"slack_{corner}_ns = {slack[corner]:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossed", action="store_true", help="also time the crossed Liberty corners")
    arguments = parser.parse_args()
    try:
        main(crossed=arguments.crossed)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
