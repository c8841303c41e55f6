#!/usr/bin/env python3
"""Runs and time of each bench of a signoff run: a deck's ngspice time, a command's child CPU time."""
import argparse
import re
import sys
from pathlib import Path

# Printed by `rusage totalcputime`. ngspice labels it elapsed, and for a one-thread run alone on its
# core that is its CPU time too.
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\d+(?:\.\d+)?)\s*$")


# Printed by the command benches from the CPU time of the tools that they ran.
COMMAND = re.compile(r"^cpu_s = (\d+(?:\.\d+)?)\s*$")


class TimingError(Exception):
    pass


def run_seconds(log):
    """ngspice's own time of one run; a run that did not print it fails."""
    lines = [ELAPSED.match(line) for line in log.read_text(errors="replace").split("\n")]
    found = [float(match.group(1)) for match in lines if match]
    if not found:
        raise TimingError(f"{log}: no run time")
    return found[-1]


def command_seconds(log):
    """CPU time that a command bench printed; a run that did not print it fails."""
    lines = [COMMAND.match(line) for line in log.read_text(errors="replace").split("\n")]
    found = [float(match.group(1)) for match in lines if match]
    if len(found) != 1:
        raise TimingError(f"{log}: {len(found)} cpu_s lines, not one")
    return found[0]


def runs_seconds(runs, commands):
    return (len(runs) + len(commands),
            sum(run_seconds(log) for log in runs) + sum(command_seconds(log) for log in commands))


def bench_times(folder):
    """Runs and seconds for each bench under a signoff output folder, faults' copies apart."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise TimingError(f"{spec}: missing")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        logs = sorted(bench.glob("*/run.log"))
        commands = sorted(bench.glob("*/command.log"))
        if not logs and not commands:
            raise TimingError(f"{bench}: no runs")
        table[bench.name] = runs_seconds(logs, commands)
    faults = folder / "faults"
    if faults.is_dir():
        logs = sorted(faults.glob("**/spec/*/*/run.log"))
        commands = sorted(faults.glob("**/spec/*/*/command.log"))
        if logs or commands:
            table["faults"] = runs_seconds(logs, commands)
    if not table:
        raise TimingError(f"{folder}: no benches")
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", type=Path, help="signoff output folders, build/signoff/NAME")
    options = parser.parse_args(arguments)
    rows = []
    try:
        for folder in options.folders:
            for bench, (runs, seconds) in bench_times(folder).items():
                rows.append((folder.name, bench, runs, seconds))
    except TimingError as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    print("| Configuration | Bench | Runs | CPU minutes | Seconds a run |")
    print("|---|---|---|---|---|")
    for name, bench, runs, seconds in rows:
        print(f"| {name} | {bench} | {runs} | {seconds / 60:.1f} | {seconds / runs:.1f} |")
    total = sum(row[3] for row in rows)
    print(f"| all | | {sum(row[2] for row in rows)} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
