#!/usr/bin/env python3
"""Least setup and hold of CEN, WEN, A and D from the pin timing sweep."""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from pattern import MeasureError, crossings, read_table
from sequence import COLUMNS, HALF, PIN_GROUPS, PIN_REFERENCE, PIN_STEP, PIN_SWEEPS

SETTLED = 0.1  # largest distance from a rail, share of the supply
SAMPLE_BEFORE_EDGE = 0.5e-9
EDGE_TOLERANCE = 0.5e-9
MOVE_TOLERANCE = 0.3e-9  # from an input's planned crossing to its crossing at the pin
PUSH_OUT = 0.1  # the usual allowance on a flop's clock-to-output delay near its setup or hold
# A flop near its setup can cross half the supply on time and then hover there for tens of
# nanoseconds, so the time to within SETTLED of its rail is held too. Its slow last stretch at the
# slow-pfet corners varies by some percent from edge to edge, hence the wider allowance.
HOVER = 0.5
RESOLUTION = 1.5 * PIN_STEP  # largest gap between the last right capture and the first wrong one
TIE = 10e-12  # moves closer than this are one test point, as pins that moved together differ by picoseconds
GROUPS = ("cen", "wen", "a", "d")
OUTCOMES = ("new", "old", "bad", "late")
POLARITIES = ("rise", "fall")
ACTIVE_LOW = ("cen", "wen")
CYCLE_FLOP = "v(xmacro.xctrl.act)"
WRITE_FLOP = "v(xmacro.xctrl.write)"
CLEAR = "v(xmacro.xctrl.clear)"


def flop_of(pin):
    """The flop output that takes a pin."""
    if pin == "cen":
        return CYCLE_FLOP
    if pin == "wen":
        return WRITE_FLOP
    if pin.startswith("a"):
        return f"v(xmacro.addr{pin[1:]})"
    return f"v(xmacro.xwrite{pin[1:]}.data)"


def group_of(pin):
    return next(group for group, pins in PIN_GROUPS.items() if pin in pins)


def columns():
    pins = [pin for group in GROUPS for pin in PIN_GROUPS[group]]
    return ["time", "v(vdd)", "v(clk)", "v(variant)"] + [f"v({pin})" for pin in pins] + \
           [flop_of(pin) for pin in pins] + [CLEAR]


class Capture:
    def __init__(self, group, pin, polarity, offset, outcome, delay=None):
        if group not in GROUPS or polarity not in POLARITIES or outcome not in OUTCOMES:
            raise MeasureError(f"capture of {pin}: unknown group, polarity or outcome")
        self.group = group
        self.pin = pin
        self.polarity = polarity
        self.offset = offset  # input crossing less clock crossing, negative before the edge
        self.outcome = outcome  # new: took the value after the move, old: the one before it
        self.delay = delay  # clock edge to the flop output's crossing of half the supply, where it moved


class Observation:
    """What the flops did at one edge for one moving pin, before their timing is judged."""

    def __init__(self, group, pin, polarity, offset, taken, moves, reference=False):
        self.group = group
        self.pin = pin
        self.polarity = polarity
        self.offset = offset
        self.taken = taken  # new, old or bad
        self.moves = moves  # output, level, delays to half the supply and to the rail, of each that moved
        self.reference = reference  # a quarter period before the edge, which times each flop's delay


# WAVEFORMS

def level_at(table, name, time, supply):
    """0 or 1 where a net sits within SETTLED of a rail at time, else None."""
    value = np.interp(time, table["time"], table[name])
    if value < SETTLED * supply:
        return 0
    if value > (1 - SETTLED) * supply:
        return 1
    return None


def clock_edges(table, sweep):
    """Rising CLK edges at the pin of the sweep's cycles, after checking every edge against the plan."""
    edges = crossings(table["time"], table["v(clk)"], HALF * table["v(vdd)"], rising=True)
    planned = np.array(sweep.edges())
    if len(edges) != len(planned):
        raise MeasureError(f"{len(edges)} rising clock edges, the sweep has {len(planned)}")
    worst = np.max(np.abs(edges - planned))
    if worst > EDGE_TOLERANCE:
        raise MeasureError(f"a clock edge is {worst * 1e9:.2f} ns from its place in the sweep")
    return edges[sweep.idle:]


def input_move(table, pin, planned):
    """Time and direction of a pin's one crossing near its planned time."""
    time = table["time"]
    level = HALF * table["v(vdd)"]
    found = []
    for rising in (True, False):
        for moment in crossings(time, table[f"v({pin})"], level, rising):
            if abs(moment - planned) <= MOVE_TOLERANCE:
                found.append((moment, "rise" if rising else "fall"))
    if len(found) != 1:
        raise MeasureError(f"{pin} crosses half the supply {len(found)} times near {planned * 1e9:.3f} ns")
    return found[0]


def settled_after(time, signal, level, supply):
    """Time at which signal last came within SETTLED of the rail of level, or None where it never left it."""
    threshold = (1 - SETTLED) * supply if level else SETTLED * supply
    outside = signal < threshold if level else signal > threshold
    if not outside.any():
        return None
    entries = crossings(time, signal, threshold, rising=bool(level))
    if len(entries) == 0:
        raise MeasureError(f"an output left its rail before {time[0] * 1e9:.1f} ns")
    return entries[-1]


def flop_result(table, name, start, sample, supply):
    """Level of a flop output at the sample, or None where it sits between the rails or crosses
    half the supply more than once, and where it moved, its delays from start to half the supply
    and to within SETTLED of the rail."""
    time = table["time"]
    window = (time > start) & (time <= sample)
    passes = np.concatenate([crossings(time[window], table[name][window], HALF * supply, rising)
                             for rising in (True, False)])
    level = level_at(table, name, sample, supply)
    if len(passes) > 1 or level is None:
        return None, None
    if not len(passes):
        return level, None
    return level, (passes[0] - start, settled_after(time[window], table[name][window], level, supply) - start)


def cycle_flop_result(table, start, sample, supply):
    """1 where ACT rose once to the rail, 0 where it stayed low, with its delays to half the supply
    and to the rail.

    The access that ACT starts must have ended, ACT and CLEAR low again, before the next edge.
    A cycle flop that still sits between the rails there, with CLEAR low, never resolved the edge
    and ran no access, so that capture is bad rather than the run.
    """
    time = table["time"]
    window = (time > start) & (time <= sample)
    active = table[CYCLE_FLOP][window]
    if len(active) == 0:
        raise MeasureError(f"no point between {start * 1e9:.1f} and {sample * 1e9:.1f} ns")
    ending = level_at(table, CYCLE_FLOP, sample, supply)
    if ending == 1 or level_at(table, CLEAR, sample, supply) != 0:
        raise MeasureError(f"the access of the edge at {start * 1e9:.1f} ns had not ended by the next edge")
    if ending is None:
        return None, None
    if active.max() < SETTLED * supply:
        return 0, None
    rises = crossings(time[window], active, HALF * supply, rising=True)
    if len(rises) != 1 or active.max() < (1 - SETTLED) * supply:
        return None, None
    high = crossings(time[window], active, (1 - SETTLED) * supply, rising=True)
    return 1, (rises[0] - start, high[0] - start)


def data_moves(table, edge, sample, supply):
    """Moves of the data flops where each holds the word on the D pins at the edge, as a write
    needs, else None."""
    moves = []
    for bit in range(COLUMNS):
        word = level_at(table, f"v(d{bit})", edge, supply)
        if word is None:
            raise MeasureError(f"D{bit} is moving at the edge at {edge * 1e9:.1f} ns")
        output = flop_of(f"d{bit}")
        level, delay = flop_result(table, output, edge, sample, supply)
        if level != word:
            return None
        if delay is not None:
            moves.append((output, level) + delay)
    return moves


def observations(table, sweep):
    """One observation a moving pin and cycle, with the flop outputs that moved."""
    edges = clock_edges(table, sweep)
    supply = float(np.median(table["v(vdd)"]))
    results = []
    for number, (cycle, edge) in enumerate(zip(sweep.cycles, edges)):
        end = edges[number + 1] if number + 1 < len(edges) else edge + cycle.period
        sample = end - SAMPLE_BEFORE_EDGE
        if sample > table["time"][-1]:
            raise MeasureError(f"the run stops before the edge at {edge * 1e9:.1f} ns is judged")
        for pin, offset in cycle.moves.items():
            moment, polarity = input_move(table, pin, cycle.edge + offset)
            after = 1 if polarity == "rise" else 0
            if pin in ACTIVE_LOW:
                after = 1 - after
            output = flop_of(pin)
            if pin == "cen":
                level, delay = cycle_flop_result(table, edge, sample, supply)
            else:
                level, delay = flop_result(table, output, edge, sample, supply)
            moves = [] if delay is None or level is None else [(output, level) + delay]
            taken = "bad" if level is None else ("new" if level == after else "old")
            # A write counts only where the data flops took D too, which a short CLOCK can deny.
            if pin == "wen" and level == 1:
                written = data_moves(table, edge, sample, supply)
                if written is None:
                    taken = "bad"
                else:
                    moves += written
            reference = abs(offset - PIN_REFERENCE * cycle.period) < 1e-12
            results.append(Observation(group_of(pin), pin, polarity, moment - edge, taken, moves, reference))
    return results


def judged(observed):
    """Captures, where a right value counts as late if an output crossed half the supply more than
    PUSH_OUT later, or reached its rail more than HOVER later, than its median over the reference
    moves, a quarter period before the edge, to the same level."""
    delays = {}
    for item in observed:
        if item.reference and item.taken == "new":
            for output, level, half, rail in item.moves:
                delays.setdefault((output, level), []).append((half, rail))
    typical = {key: np.median(np.array(values), axis=0) for key, values in delays.items()}
    captures = []
    for item in observed:
        outcome = item.taken
        for output, level, half, rail in item.moves:
            if (output, level) not in typical:
                raise MeasureError(f"no reference move takes {output} to {level}")
            if outcome != "bad" and (half > (1 + PUSH_OUT) * typical[(output, level)][0]
                                     or rail > (1 + HOVER) * typical[(output, level)][1]):
                outcome = "late"
        own = [half for output, _, half, _ in item.moves if output == flop_of(item.pin)]
        captures.append(Capture(item.group, item.pin, item.polarity, item.offset, outcome,
                                own[0] if own else None))
    return captures


def captures_of(table, sweep):
    return judged(observations(table, sweep))


# LEAST SETUP AND HOLD

def points(captures):
    """(offset, right) pairs grouped into test points, moves less than TIE apart being one point,
    in time order, each as (earliest offset, latest offset, every capture right).
    A point stands for the longest setup or hold among its moves, so that the figure over both
    polarities is never below one polarity's own.
    """
    groups = []
    for offset, right in sorted(captures, key=lambda move: move[0]):
        if groups and offset - groups[-1][1] < TIE:
            first, _, good = groups[-1]
            groups[-1] = (first, offset, good and right)
        else:
            groups.append((offset, offset, right))
    return groups


def setup_with_step(captures):
    """Least time before the edge down to which every move was taken as its new value in time,
    and the gap to the first move that was not."""
    if not captures:
        raise MeasureError("no capture")
    tests = points([(capture.offset, capture.outcome == "new") for capture in captures])
    failed = [number for number, (_, _, right) in enumerate(tests) if not right]
    if not failed:
        raise MeasureError("every capture took the new value, so the sweep stops short of the least setup")
    if failed[0] == 0:
        raise MeasureError("the earliest move already failed, so the sweep starts inside the setup")
    passed, first = tests[failed[0] - 1], tests[failed[0]]
    return -passed[0], first[0] - passed[1]


def hold_with_step(captures):
    """Least time after the edge down to which every move left the old value taken in time, and
    the gap to the last move that did not."""
    if not captures:
        raise MeasureError("no capture")
    tests = points([(capture.offset, capture.outcome == "old") for capture in captures])
    failed = [number for number, (_, _, right) in enumerate(tests) if not right]
    if not failed:
        raise MeasureError("every capture kept the old value, so the sweep stops short of the least hold")
    if failed[-1] == len(tests) - 1:
        raise MeasureError("the latest move already failed, so the sweep ends inside the hold")
    last, passed = tests[failed[-1]], tests[failed[-1] + 1]
    return passed[1], passed[0] - last[1]


def fine(value, step, side):
    """value, where the sweep's step at it was fine enough to state it."""
    if step > RESOLUTION:
        raise MeasureError(f"the least {side} of {value * 1e9:.3f} ns lies {step * 1e12:.0f} ps from the "
                           f"nearest failing move, more than the {RESOLUTION * 1e12:.0f} ps allowed")
    return value


def least_setup(captures):
    return fine(*setup_with_step(captures), "setup")


def least_hold(captures):
    return fine(*hold_with_step(captures), "hold")


def least_values(captures):
    """Setup and hold of each group over both polarities, where the step must be fine, and by
    polarity for the record, each with its step, which may be coarse where it does not bind."""
    values = {}
    for group in GROUPS:
        own = [capture for capture in captures if capture.group == group]
        if not own:
            raise MeasureError(f"no capture of {group.upper()}")
        values[group] = {"setup": least_setup(own), "hold": least_hold(own)}
        for polarity in POLARITIES:
            side = [capture for capture in own if capture.polarity == polarity]
            if not side:
                raise MeasureError(f"{group.upper()} never moves with a {polarity}")
            values[group][f"setup_{polarity}"] = setup_with_step(side)
            values[group][f"hold_{polarity}"] = hold_with_step(side)
    return values


# TABLES

FIELDS = ["group", "pin", "polarity", "offset_ns", "outcome", "delay_ns"]


def write_captures(path, captures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(FIELDS)
        for capture in captures:
            delay = "" if capture.delay is None else f"{capture.delay * 1e9:.4f}"
            writer.writerow([capture.group, capture.pin, capture.polarity, f"{capture.offset * 1e9:.4f}",
                             capture.outcome, delay])


def read_captures(path):
    """Captures from a table that write_captures wrote; anything missing or unparsed fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != FIELDS:
        raise MeasureError(f"{path}: header is not {','.join(FIELDS)}")
    captures = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields")
        group, pin, polarity, offset, outcome, delay = row
        try:
            offset = float(offset) * 1e-9
            delay = float(delay) * 1e-9 if delay else None
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no number where one belongs") from None
        if not np.isfinite(offset) or (delay is not None and not np.isfinite(delay)):
            raise MeasureError(f"{path}: line {number} is not finite")
        captures.append(Capture(group, pin, polarity, offset, outcome, delay))
    if not captures:
        raise MeasureError(f"{path}: no capture")
    return captures


def print_values(values):
    for group in GROUPS:
        for side in ("setup", "hold"):
            print(f"{side}_{group}_ns = {values[group][side] * 1e9:.3f}")
    for group in GROUPS:
        record = values[group]
        sides = []
        for side in ("setup", "hold"):
            for polarity, word in (("rise", "rising"), ("fall", "falling")):
                value, step = record[f"{side}_{polarity}"]
                bound = "" if step <= RESOLUTION else "at most "
                sides.append(f"{side} {bound}{value * 1e9:.3f} ns {word}")
        print(f"pin_timing: {group.upper()} " + ", ".join(sides), file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", help="take the captures from this table rather than from the run")
    options = parser.parse_args(arguments)
    try:
        if options.table:
            captures = read_captures(options.table)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            table = read_table(folder / "pins.txt", columns())
            variant = int(round(float(np.median(table["v(variant)"]))))
            if variant not in PIN_SWEEPS:
                raise MeasureError(f"sweep {variant} ran, which is no pin timing sweep")
            captures = captures_of(table, PIN_SWEEPS[variant])
            write_captures(folder / "captures.csv", captures)
        values = least_values(captures)
    except MeasureError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        return 1
    print_values(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
