"""Icarus runs of the wake sequencer's self-checking bench and reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/wake_sequencer.sv"
BENCHES = {
    "wake_sequencer_tb": ["benches/logic/wake_sequencer_tb.sv", "benches/logic/wake_sequencer_model.sv", RTL],
    "wake_sequencer_reset_tb": ["benches/logic/wake_sequencer_reset_tb.sv", RTL],
}

COUNT = re.compile(r"(checks|failures) = (\d+)")
END = re.compile(r"end of bench (\w+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")
FAIL = re.compile(r"FAIL at \d+ ns: .+")
SEED = re.compile(r"seed -?\d+ from the command line")


class LogError(Exception):
    """A bench log that can't give a failure count: missing, cut short or garbled."""


def parse_log(path, bench):
    """Checks and failures of one bench log, which must run to its end marker."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LogError(f"cannot read the log of {bench}: {error}") from error

    counts, fail_lines, ended, finished = {}, 0, False, False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if finished:
            raise LogError(f"{where}: text after $finish: {line!r}")
        if FINISH.fullmatch(line):
            if not ended:
                raise LogError(f"{where}: $finish before the end of bench {bench}")
            finished = True
            continue
        if ended:
            raise LogError(f"{where}: text after the end marker: {line!r}")

        count = COUNT.fullmatch(line)
        end = END.fullmatch(line)
        if count:
            if count.group(1) in counts:
                raise LogError(f"{where}: {count.group(1)} given twice")
            counts[count.group(1)] = int(count.group(2))
        elif end:
            if end.group(1) != bench:
                raise LogError(f"{where}: end of bench {end.group(1)}, expected {bench}")
            ended = True
        elif FAIL.fullmatch(line):
            fail_lines += 1
        elif not SEED.fullmatch(line):
            raise LogError(f"{where}: unparsed line {line!r}")

    if not ended or not finished:
        raise LogError(f"{path}: {bench} did not run to its end")
    for name in ("checks", "failures"):
        if name not in counts:
            raise LogError(f"{path}: {bench} reported no {name}")
    checks, failures = counts["checks"], counts["failures"]
    if checks == 0:
        raise LogError(f"{path}: {bench} made no checks")
    if failures > checks:
        raise LogError(f"{path}: {bench} reports {failures} failures in {checks} checks")
    if fail_lines > failures or (fail_lines == 0) != (failures == 0):
        raise LogError(f"{path}: {bench} printed {fail_lines} FAIL lines for {failures} failures")
    return checks, failures


def run(command, log_path=None):
    """Run a tool from the project root, with its output in log_path if given."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LogError(f"{command[0]} did not run to its end: {error}") from error
    if log_path:
        with open(log_path, "w") as handle:
            handle.write(result.stdout)
    if result.stderr.strip():
        sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:])
        raise LogError(f"{' '.join(command)} exited with {result.returncode}")


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    total = 0
    try:
        for bench, sources in BENCHES.items():
            program = os.path.join(work, f"{bench}.vvp")
            log = os.path.join(work, f"{bench}.log")
            if os.path.exists(log):
                os.remove(log)
            run(["iverilog", "-g2012", "-o", program, "-s", bench, *sources])
            run(["vvp", "-n", program], log)
            checks, failures = parse_log(log, bench)
            print(f"{bench}: {failures} failed of {checks} checks")
            total += failures
    except LogError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
