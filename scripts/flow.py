#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from cpu import print_child_cpu

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")

# ANTENNA CHECK
# The checker logs its counts after every check, and the report holds only the violating nets.
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.\s*$", re.M)
ANTENNA_LINES = [
    ("net", re.compile(r"^Net: \S+$")),
    ("pin", re.compile(r"^Pin: +\S+/\S+ \(\S+\)$")),
    ("layer", re.compile(r"^Layer: \S+$")),
    ("ratio", re.compile(rf"^(Partial|Cumulative) area ratio: +{NUMBER}$")),
    ("required", re.compile(rf"^Required ratio: +{NUMBER} \((Gate|Side|Cumulative|Cumulative side) area\)"
                            r"( \(VIOLATED\))?$")),
]
PROBLEM = re.compile(r"warning|error", re.I)


class FlowError(Exception):
    pass


# PARSING

def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_violations(log, report):
    """Violations left by the last detailed route, from its log and its DRC report, which must agree."""
    log_text, report_text = read(log), read(report)
    counts = list(ROUTE_COUNT.finditer(log_text))
    if not counts:
        raise FlowError(f"{log}: no violation count")
    if not ROUTE_DONE.search(log_text, counts[-1].end()):
        raise FlowError(f"{log}: detailed routing did not complete")
    logged = int(counts[-1].group(1))

    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    entries = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(line.startswith("bbox = ") for line in lines)
    known = entries + boxes + sum(line.startswith("srcs:") for line in lines)
    if known != len(lines) or entries != boxes:
        raise FlowError(f"{report}: unreadable")
    if entries != logged:
        raise FlowError(f"{report} lists {entries} violations, {log} {logged}")
    return logged


def antenna_report(report):
    """Violating nets of an antenna report, each as the list of its pins, True where a pin violates."""
    nets = []
    for line in read(report).splitlines():
        line = line.strip()
        if not line:
            continue
        kind = next((kind for kind, pattern in ANTENNA_LINES if pattern.match(line)), None)
        if kind == "net":
            nets.append([])
        elif kind == "pin" and nets:
            nets[-1].append(False)
        elif kind in ("layer", "ratio", "required") and nets and nets[-1]:
            nets[-1][-1] |= line.endswith("(VIOLATED)")
        else:
            raise FlowError(f"{report}: unreadable: {line[:80]}")
    if not all(any(pins) for pins in nets):
        raise FlowError(f"{report}: a net is listed without a violation")
    return nets


def antenna_violations(log, report):
    """Nets that still break an antenna rule after the repair that follows detailed routing.

    The counts that the last check logs, after the last detailed route, must agree with its report.
    """
    log_text = read(log)
    routes = list(ROUTE_DONE.finditer(log_text))
    if not routes:
        raise FlowError(f"{log}: detailed routing did not complete")
    counts = {}
    for match in ANTENNA_COUNT.finditer(log_text, routes[-1].end()):
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise FlowError(f"{log}: no antenna check after the last detailed route")

    nets = antenna_report(report)
    pins = sum(sum(net) for net in nets)
    if (len(nets), pins) != (counts["net"], counts["pin"]):
        raise FlowError(f"{report} lists {len(nets)} nets and {pins} pins with violations, "
                        f"{log} {counts['net']} and {counts['pin']}")
    return len(nets)


def corner_slacks(report):
    """Worst setup and hold slack of one corner's report."""
    found = {}
    for line in read(report).splitlines():
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise FlowError(f"{report}: two {match.group(1)} slacks")
            found[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise FlowError(f"{report}: unparsed line: {line.strip()[:80]}")
    if set(found) != {"max", "min"}:
        raise FlowError(f"{report}: setup or hold slack missing")
    return found["max"], found["min"]


def check_sta_log(log):
    """Fails on any warning or error, which includes check_setup's unconstrained endpoints and unlinked cells."""
    for line in read(log).splitlines():
        if PROBLEM.search(line):
            raise FlowError(f"{log}: {line.strip()[:120]}")


def worst_slacks(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


# RUNNING

def run(command, log, cwd, environment):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n" + "\n".join(tail))


def flow_variables(work, environment, names):
    """Values that ORFS gives the named variables under the project's configuration."""
    command = ["make", "-s", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise FlowError(f"make could not read the flow's configuration:\n{done.stderr[-2000:]}")
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"flow configuration leaves {', '.join(missing)} empty")
    return values


def time_corner(openroad, corner, libraries, results, folder, environment):
    """Time the final layout with one corner's Liberty loaded alone; returns its slack report."""
    report = folder / f"slack_{corner}.rpt"
    paths = folder / f"paths_{corner}.rpt"
    script = folder / f"sta_{corner}.tcl"
    lines = [f"read_liberty {library}" for library in libraries.split()]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        "check_setup -verbose",
        f"report_checks -path_delay max -format full_clock_expanded -digits 4 > {paths}",
        f"report_checks -path_delay min -format full_clock_expanded -digits 4 >> {paths}",
        f"report_worst_slack -max -digits 4 > {report}",
        f"report_worst_slack -min -digits 4 >> {report}",
    ]
    script.write_text("\n".join(lines) + "\n")
    report.unlink(missing_ok=True)
    run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        folder / f"sta_{corner}.log", folder, environment)
    check_sta_log(folder / f"sta_{corner}.log")
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        if options.out is None:
            raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
        if shutil.which("make") is None:
            raise FlowError("make is not on PATH")
        if not Path(os.environ.get("FLOW_HOME", ""), "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")

        # The run starts afresh, because ORFS would otherwise keep steps whose inputs it does not track.
        work = options.out.resolve() / "orfs"
        if work.exists():
            shutil.rmtree(work)
        (work / "home").mkdir(parents=True)
        (work / "runtime").mkdir(mode=0o700)

        # KLayout and the GUI library write under HOME and XDG_RUNTIME_DIR, so both point into the run.
        environment = dict(os.environ, HOME=str(work / "home"), XDG_RUNTIME_DIR=str(work / "runtime"))

        tools = ["YOSYS_EXE", "OPENROAD_EXE", "KLAYOUT_CMD"]
        values = flow_variables(work, environment, tools + ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
        missing = [values[name] for name in tools if shutil.which(values[name].split()[0]) is None]
        if missing:
            raise FlowError(f"tools missing: {' '.join(missing)}")
        corners = values["CORNERS"].split()
        if len(corners) < 2:
            raise FlowError(f"the flow names one corner ({values['CORNERS']}), a slow and a fast one are needed")
        values.update(flow_variables(work, environment, [f"{corner.upper()}_LIB_FILES" for corner in corners]))

        run(["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             "finish"], work / "make.log", work, environment)

        results = Path(values["RESULTS_DIR"])
        violations = route_violations(Path(values["LOG_DIR"]) / "5_2_route.log",
                                      Path(values["REPORTS_DIR"]) / "5_route_drc.rpt")
        antennas = antenna_violations(Path(values["LOG_DIR"]) / "5_2_route.log",
                                      Path(values["REPORTS_DIR"]) / "drt_antennas.log")
        for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
            if not (results / name).is_file():
                raise FlowError(f"{results / name}: missing")

        slacks = {}
        for corner in corners:
            libraries = values[f"{corner.upper()}_LIB_FILES"]
            report = time_corner(values["OPENROAD_EXE"], corner, libraries, results, work, environment)
            slacks[corner] = corner_slacks(report)
        setup, hold = worst_slacks(slacks)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print_child_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
