#!/usr/bin/env python3
"""Fails a run whose .ic preloads did not reach the cell nodes they name."""
import argparse
import os
import re
import sys
from pathlib import Path

TOLERANCE = 0.1  # largest distance from the preload, share of the supply
SETTING = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\{vdd\}|0)$")
IGNORED = re.compile(r"(ic|nodeset) on non-existent node", re.IGNORECASE)


class PreloadError(Exception):
    pass


def preloads(path):
    """Node and stored level, 1 for the supply and 0 for ground, of every .ic setting in a file."""
    if not path.is_file():
        raise PreloadError(f"{path}: missing")
    levels = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() != ".ic":
            raise PreloadError(f"{path.name} line {number} is not an .ic card")
        for setting in re.findall(r"v\([^)]*\)\s*=\s*\S+", line):
            match = SETTING.match(setting)
            if not match:
                raise PreloadError(f"{path.name} line {number}: {setting!r} is not a preload")
            node = match.group(1).lower()
            if node in levels:
                raise PreloadError(f"{path.name} names {node} twice")
            levels[node] = 1 if match.group(2) == "{vdd}" else 0
    if not levels:
        raise PreloadError(f"{path.name} holds no preload")
    return levels


def starting_values(path):
    """Node voltages at the first timepoint, from the lines that the bench echoes."""
    if not path.is_file():
        raise PreloadError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0] != ["node", "voltage"]:
        raise PreloadError(f"{path.name} has no header")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise PreloadError(f"{path.name} line {number} is not a node and a voltage")
        try:
            values[fields[0].lower()] = float(fields[1])
        except ValueError:
            raise PreloadError(f"{path.name} line {number}: {fields[1]!r} is not a number") from None
    if "vdd" not in values:
        raise PreloadError(f"{path.name} has no supply")
    return values


def misses(levels, values):
    """Nodes that are absent or start away from their preload."""
    supply = values["vdd"]
    if supply <= 0:
        raise PreloadError(f"the supply starts at {supply} V")
    wrong = []
    for node, level in levels.items():
        if node not in values or abs(values[node] - level * supply) > TOLERANCE * supply:
            wrong.append(node)
    return wrong


def ignored_settings(log):
    """Lines in which ngspice says that it dropped an initial condition or nodeset."""
    if not log.is_file():
        raise PreloadError(f"{log.name} is missing")
    return [line.strip() for line in log.read_text(errors="replace").split("\n") if IGNORED.search(line)]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("preload", help="the .ic file that the bench includes")
    parser.add_argument("--log", default="run.log", help="ngspice's output in the run folder")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        dropped = ignored_settings(folder / options.log)
        if dropped:
            raise PreloadError(f"ngspice dropped {len(dropped)} settings, the first: {dropped[0]}")
        levels = preloads(Path(options.preload))
        wrong = misses(levels, starting_values(folder / "preload.txt"))
        if wrong:
            raise PreloadError(f"{len(wrong)} of {len(levels)} preloaded nodes did not start at their value,"
                               f" the first: {wrong[0]}")
    except PreloadError as error:
        print(f"preload: {error}", file=sys.stderr)
        return 1
    print(f"preload: {len(levels)} nodes started at their preload")
    return 0


if __name__ == "__main__":
    sys.exit(main())
