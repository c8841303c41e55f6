#!/usr/bin/env python3
"""Read timing and the bitline split at SAE, of each read of a whole-macro run or of the column bench."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pattern import MeasureError, clock_edges, crossings, cycle_end, read_table
from sequence import COLUMNS, HALF, SEQUENCES

LOW = 0.1  # rise time from this share of the supply
HIGH = 0.9  # to this one


def first_rise(time, signal, level, start, end, name):
    """First crossing of level upwards within start to end."""
    window = (time >= start) & (time <= end)
    rises = crossings(time[window], signal[window], level[window], rising=True)
    if not len(rises):
        raise MeasureError(f"{name} does not rise between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return rises[0]


def edges(time, supply, signals, start, end):
    """PCHB release, wordline and SAE times of one read, and the wordline's and SAE's rise times.

    Every time is taken at half the supply. SAE must rise exactly once in the read.
    """
    half = HALF * supply
    window = (time >= start) & (time <= end)
    sense = crossings(time[window], signals["sae"][window], half[window], rising=True)
    if len(sense) != 1:
        raise MeasureError(f"SAE rises {len(sense)} times between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    release = first_rise(time, signals["pchb"], half, start, end, "PCHB")
    wordline = first_rise(time, signals["wl"], half, start, end, "the wordline")
    if not release < wordline < sense[0]:
        raise MeasureError("PCHB, the wordline and SAE do not rise in that order")
    result = {"pchb_to_wl_ns": (wordline - release) * 1e9, "wl_to_sae_ns": (sense[0] - wordline) * 1e9}
    for name, signal in (("wl", signals["wl"]), ("sae", signals["sae"])):
        low = first_rise(time, signal, LOW * supply, start, end, name)
        high = first_rise(time, signal, HIGH * supply, low, end, name)
        result[f"{name}_rise_ns"] = (high - low) * 1e9
    return result, sense[0]


def at(time, signal, moment):
    return float(np.interp(moment, time, signal))


def macro(folder):
    """Figures of every read of a whole-macro run, named by its row."""
    pins = read_table(folder / "pattern.txt", ["time", "v(vdd)", "v(clk)", "v(variant)"])
    variant = int(round(float(np.median(pins["v(variant)"]))))
    if variant not in SEQUENCES:
        raise MeasureError(f"unknown sequence {variant}")
    sequence = SEQUENCES[variant]
    clock = clock_edges(pins, sequence)
    reads = sequence.expected_reads()
    rows = sorted({row for _, row, _ in reads})
    if len(rows) != len(reads):
        raise MeasureError("a row is read twice, so its figures would share a name")
    timing = read_table(folder / "timing.txt", ["time", "v(xmacro.pchb)", "v(xmacro.sae)"]
                        + [f"v(xmacro.wl{row})" for row in rows])
    split = read_table(folder / "split.txt", ["time", "v(xmacro.sae)"] + [f"v(xmacro.bl{c})" for c in range(COLUMNS)]
                       + [f"v(xmacro.blb{c})" for c in range(COLUMNS)])
    time = timing["time"]
    supply = np.interp(time, pins["time"], pins["v(vdd)"])
    figures = {}
    for index, row, word in reads:
        signals = {"pchb": timing["v(xmacro.pchb)"], "wl": timing[f"v(xmacro.wl{row})"], "sae": timing["v(xmacro.sae)"]}
        result, sense = edges(time, supply, signals, clock[index], cycle_end(sequence, clock, index))
        least, worst = None, None
        for bit in range(COLUMNS):
            high = at(split["time"], split[f"v(xmacro.bl{bit})"], sense)
            low = at(split["time"], split[f"v(xmacro.blb{bit})"], sense)
            value = high - low if (word >> bit) & 1 else low - high
            if least is None or value < least:
                least, worst = value, bit
        figures[f"row{row}_split_mv"] = least * 1e3
        figures[f"row{row}_split_column"] = worst
        figures.update({f"row{row}_{name}": value for name, value in result.items()})
    return figures


def column(folder):
    """Figures of the column bench's one read, a zero and a one in two columns."""
    names = ["time", "v(vdd)", "v(pchb)", "v(wl)", "v(sae)", "v(bl_zero)", "v(blb_zero)", "v(bl_one)", "v(blb_one)"]
    table = read_table(folder / "column.txt", names)
    time = table["time"]
    signals = {"pchb": table["v(pchb)"], "wl": table["v(wl)"], "sae": table["v(sae)"]}
    figures, sense = edges(time, table["v(vdd)"], signals, time[0], time[-1])
    # The zero's BL falls and the one's BLB, so each split is positive towards the stored value.
    zero = at(time, table["v(blb_zero)"], sense) - at(time, table["v(bl_zero)"], sense)
    one = at(time, table["v(bl_one)"], sense) - at(time, table["v(blb_one)"], sense)
    figures.update({"split_zero_mv": zero * 1e3, "split_one_mv": one * 1e3, "split_mv": min(zero, one) * 1e3})
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["macro", "column"])
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = (macro if options.run == "macro" else column)(folder)
    except MeasureError as error:
        print(f"read_path: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
