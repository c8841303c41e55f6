#!/usr/bin/env python3
"""Fails a run whose .ic preloads did not reach the cell nodes they name, or did not hold until the first clock edge."""
import argparse
import os
import re
import sys
from pathlib import Path

TOLERANCE = 0.1  # largest distance from the preload, share of the supply
HELD = 0.5  # least split between a cell's two nodes before the first edge, share of the supply
SETTING = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\{vdd\}|0)$")
IGNORED = re.compile(r"(ic|nodeset) on non-existent node", re.IGNORECASE)


class PreloadError(Exception):
    pass


def preload_cells(path):
    """High and low node of every cell that an .ic file sets, one cell a line."""
    if not path.is_file():
        raise PreloadError(f"{path}: missing")
    cells = []
    seen = set()
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() != ".ic":
            raise PreloadError(f"{path.name} line {number} is not an .ic card")
        settings = re.findall(r"v\([^)]*\)\s*=\s*\S+", line)
        levels = {}
        for setting in settings:
            match = SETTING.match(setting)
            if not match:
                raise PreloadError(f"{path.name} line {number}: {setting!r} is not a preload")
            node = match.group(1).lower()
            if node in seen:
                raise PreloadError(f"{path.name} names {node} twice")
            seen.add(node)
            levels[node] = 1 if match.group(2) == "{vdd}" else 0
        if len(levels) != 2 or sorted(levels.values()) != [0, 1]:
            raise PreloadError(f"{path.name} line {number} does not set one cell to a one and a zero")
        high = next(node for node, level in levels.items() if level)
        low = next(node for node, level in levels.items() if not level)
        cells.append((high, low))
    if not cells:
        raise PreloadError(f"{path.name} holds no preload")
    return cells


def preloads(cells):
    """Node and stored level, 1 for the supply and 0 for ground, of every preloaded node."""
    return {node: level for high, low in cells for node, level in ((high, 1), (low, 0))}


def node_values(path):
    """Node voltages from the lines that the bench echoes, with the supply's."""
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


def unheld(cells, values):
    """Cells whose two nodes are absent or split by less than HELD of the supply in the preload's direction."""
    supply = values["vdd"]
    if supply <= 0:
        raise PreloadError(f"the supply is {supply} V before the first edge")
    return [high for high, low in cells
            if high not in values or low not in values or values[high] - values[low] < HELD * supply]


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
        cells = preload_cells(Path(options.preload))
        levels = preloads(cells)
        wrong = misses(levels, node_values(folder / "preload.txt"))
        if wrong:
            raise PreloadError(f"{len(wrong)} of {len(levels)} preloaded nodes did not start at their value,"
                               f" the first: {wrong[0]}")
        lost = unheld(cells, node_values(folder / "stored.txt"))
        if lost:
            raise PreloadError(f"{len(lost)} of {len(cells)} preloaded cells did not hold until the first edge,"
                               f" the first: {lost[0]}")
    except PreloadError as error:
        print(f"preload: {error}", file=sys.stderr)
        return 1
    print(f"preload: {len(levels)} nodes started at their preload and {len(cells)} cells held it to the first edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
