import os
import re
import shutil
import subprocess
import sys

from cpu import print_child_cpu

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

COMPILE_SECONDS = 120
RUN_SECONDS = 300

CHECK_LINE = re.compile(r"^.+ got \S+ expected \S+\s+(ok|FAILED)$")
SAMPLE_LINE = re.compile(r"^.+ unknown output bits (\d+)$")

# BENCHES
# Sources in compile order, so that the bench's timescale carries over to the RTL.
BENCHES = {
    "bist_bench": ["benches/bist_bench.sv", "model/vesta_retain.sv", "rtl/bist.sv"],
    "bist_reset": ["benches/bist_reset.sv", "rtl/bist.sv"],
}


class BenchError(Exception):
    pass


# LOG PARSERS
def last_figure(lines, name):
    if not lines:
        raise BenchError("empty log")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"last line is not '{name} = N': {lines[-1]!r}")
    return int(match.group(1))


def parse_bench(text):
    """failures from the March C- bench log; every other line must be a check."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    failures = last_figure(lines, "failures")
    checks = lines[:-1]
    if not checks:
        raise BenchError("no check lines")
    failed = 0
    for line in checks:
        match = CHECK_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line {line!r}")
        failed += match.group(1) == "FAILED"
    if failed != failures:
        raise BenchError(f"{failed} checks FAILED but the last line says {failures}")
    return failures


def parse_reset(text):
    """unknown_outputs from the reset test log; it must be the sum of the samples."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    unknown = last_figure(lines, "unknown_outputs")
    samples = lines[:-1]
    if not samples:
        raise BenchError("no samples")
    total = 0
    for line in samples:
        match = SAMPLE_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line {line!r}")
        total += int(match.group(1))
    if total != unknown:
        raise BenchError(f"samples add up to {total} but the last line says {unknown}")
    return unknown


def read_log(path, parser):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    try:
        return parser(text)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


# SIMULATION
def run_tool(command, log_path, seconds, folder):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} did not finish within {seconds} s (see {log_path})") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log_path})")


def simulate(name, folder):
    sources = [os.path.join(ROOT, source) for source in BENCHES[name]]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source}: missing")
    image = os.path.join(folder, f"{name}.vvp")
    if os.path.exists(image):
        os.remove(image)
    run_tool(["iverilog", "-g2012", "-o", image, *sources],
             os.path.join(folder, f"{name}_compile.log"), COMPILE_SECONDS, folder)
    log_path = os.path.join(folder, f"{name}.log")
    run_tool(["vvp", "-n", image], log_path, RUN_SECONDS, folder)
    return log_path


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("bist.py: SIGNOFF_DIR is not set or not a folder", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"bist.py: {tool} is not on PATH", file=sys.stderr)
            return 1

    # Both benches run before anything is printed, so that no figure stands beside a failed run.
    try:
        failures = read_log(simulate("bist_bench", folder), parse_bench)
        unknown = read_log(simulate("bist_reset", folder), parse_reset)
    except BenchError as error:
        print(f"bist.py: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print_child_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
