import argparse
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from ncurve import NCURVES, WRITES, ncurve_margins, supply_of, write_flip  # noqa: E402
from cycle import least_cycle_of_log  # noqa: E402
from pattern import MeasureError, clock_edges  # noqa: E402
from sequence import CYCLE_SUPPLIES, SEQUENCES, STRESS_WAIT  # noqa: E402
from stress import rail_drop, read_rails  # noqa: E402
from wrdata import InputError, read_columns  # noqa: E402

# FIGURES
SIZE = (6, 4)
DPI = 100
NCURVE_CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
RUN_LINE = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C(, .*)?$")

# WHOLE-MACRO TRACES
# Change ROW only with the pattern deck, which saves the wordlines of row 5 alone.
ROW = 5
BIT = 0
# Start the entry window at 20 ns, since the first nanoseconds show the uic start settling.
ENTRY_WINDOW = (20e-9, 1e-6)
NANO = 1e9
MICRO = 1e6


class PlotError(Exception):
    pass


def run_folder(runs, name, corner, vdd):
    folder = runs / name / "spec" / name / f"{corner}_vdd_{vdd}"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run signoff sim for {name} at {corner} {vdd} V first")
    return folder


def conditions(folder):
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        first = handle.readline().strip()
    match = RUN_LINE.match(first)
    if not match:
        raise PlotError(f"{path}: first line {first!r} does not name the corner")
    corner, vdd, temp, _ = match.groups()
    return f"{corner} {float(vdd):.1f} V {float(temp):g} C"


def table(path, names):
    columns = read_columns(str(path), names)
    return {name: np.array(columns[name]) for name in names}


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_curves: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# READ N-CURVE
def ncurve_half(folder):
    worst = None
    for name, node in NCURVES.items():
        path = folder / name
        columns = read_columns(str(path), [node, "iforce", "v(vdda)"])
        supply_of(columns, path)
        svnm, _ = ncurve_margins(columns[node], columns["iforce"])
        voltage, current = np.array(columns[node]), np.array(columns["iforce"])
        # half with the smaller SVNM
        if worst is None or svnm < worst[3]:
            up = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0][0]
            stable = np.interp(0, current[up:up + 2], voltage[up:up + 2])
            worst = (voltage, current, stable, svnm, node)
    return worst


def plot_ncurve(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    drawn = []
    for corner in NCURVE_CORNERS:
        try:
            folder = run_folder(runs, "margins", corner, "1.0")
        except PlotError as error:
            if corner == "tt":
                raise
            print(f"plot_curves: {error}, so the N-curve is drawn without {corner}")
            continue
        voltage, current, stable, svnm, node = ncurve_half(folder)
        forced = node[2:-1].split(".")[-1].upper()
        label = f"{conditions(folder)}, {forced} forced, SVNM {svnm * 1e3:.0f} mV"
        axes.plot(voltage, current * MICRO, color=COLOURS[corner], label=label)
        axes.plot([stable, stable + svnm], [0, 0], "o", color=COLOURS[corner], markersize=4)
        # SVNM arrow at tt
        if corner == "tt":
            axes.annotate("", xy=(stable + svnm, 0), xytext=(stable, 0),
                          arrowprops={"arrowstyle": "<->", "color": "k", "shrinkA": 0, "shrinkB": 0})
            axes.text(stable + svnm / 2, -0.4, f"SVNM at tt, {svnm * 1e3:.0f} mV", ha="center", va="top", fontsize=8)
        drawn.append(corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("Forced storage node (V)")
    axes.set_ylabel("Current into the node (uA)")
    axes.set_title(f"Read N-curve, margins bench, {', '.join(drawn)} at 1.0 V", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out / "ncurve.png")


# WRITE SWEEP
def plot_write(runs, out):
    folder = run_folder(runs, "margins", "tt", "1.0")
    worst = None
    for name, (written, other) in WRITES.items():
        path = folder / name
        columns = read_columns(str(path), ["v(wl)", written, other, "v(vdda)"])
        supply = supply_of(columns, path)
        flip = write_flip(columns["v(wl)"], columns[written], columns[other], path)
        # half with the smaller margin
        if worst is None or supply - flip < worst[0]:
            worst = (supply - flip, flip, supply, columns, written, other)
    margin, flip, supply, columns, written, other = worst
    figure, axes = plt.subplots(figsize=SIZE)
    for node, style in ((written, "-"), (other, "--")):
        name = node[2:-1].split(".")[-1].upper()
        axes.plot(columns["v(wl)"], columns[node], style, label=f"{name}{' (written to 0)' if node == written else ''}")
    axes.axvline(flip, color="grey", linewidth=0.8)
    axes.annotate(f"flip at WL = {flip:.3f} V\nwrite margin {margin * 1e3:.0f} mV", xy=(flip, supply / 2),
                  xytext=(flip - 0.38 * supply, supply / 2), fontsize=8,
                  arrowprops={"arrowstyle": "->", "color": "grey"})
    axes.set_xlabel("WL and WWL (V)")
    axes.set_ylabel("Storage node (V)")
    axes.set_title(f"Write sweep, margins bench, {conditions(folder)}", fontsize=10)
    axes.legend(fontsize=8, loc="center left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, out / "write_sweep.png")


# WRITE AND READ OF THE MACRO
def access_cycles(sequence, edges):
    write = next((index for index, cycle in enumerate(sequence.cycles) if cycle[:2] == ("write", ROW)), None)
    if write is None:
        raise PlotError(f"the {sequence.name} sequence does not write row {ROW}")
    read = next((index for index, cycle in enumerate(sequence.cycles)
                 if index > write and cycle[:2] == ("read", ROW)), None)
    if read is None:
        raise PlotError(f"the {sequence.name} sequence does not read row {ROW} after writing it")
    return [(label, edges[index] - 2e-9, edges[index] + sequence.period - 2e-9)
            for label, index in (("write", write), ("read", read))]


def plot_read_write(runs, out):
    folder = run_folder(runs, "pattern", "ss", "1.0")
    pins = table(folder / "pattern.txt", ["time", "v(vdd)", "v(clk)", "v(variant)", f"v(q{BIT})"])
    lines = table(folder / "split.txt", ["time", "v(xmacro.sae)", f"v(xmacro.bl{BIT})", f"v(xmacro.blb{BIT})"])
    rows = table(folder / "wwlen.txt", ["time", f"v(xmacro.wl{ROW})", f"v(xmacro.wwl{ROW})"])
    variant = int(round(float(np.median(pins["v(variant)"]))))
    if variant not in SEQUENCES:
        raise PlotError(f"{folder}: unknown sequence {variant}")
    sequence = SEQUENCES[variant]
    try:
        edges = clock_edges(pins, sequence)
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    traces = [
        [(pins, "v(clk)", "CLK", "k")],
        [(rows, f"v(xmacro.wl{ROW})", f"WL{ROW}", "tab:blue"), (rows, f"v(xmacro.wwl{ROW})", f"WWL{ROW}", "tab:orange")],
        [(lines, f"v(xmacro.bl{BIT})", f"BL{BIT}", "tab:green"), (lines, f"v(xmacro.blb{BIT})", f"BLB{BIT}", "tab:red")],
        [(lines, "v(xmacro.sae)", "SAE", "tab:purple"), (pins, f"v(q{BIT})", f"Q{BIT}", "tab:brown")],
    ]
    figure, axes = plt.subplots(len(traces), 2, figsize=(SIZE[0], SIZE[1] + 0.5), sharey=True, sharex="col")
    for column, (label, start, end) in enumerate(access_cycles(sequence, edges)):
        for row, group in enumerate(traces):
            panel = axes[row][column]
            for data, name, legend, colour in group:
                inside = (data["time"] >= start) & (data["time"] <= end)
                panel.plot(data["time"][inside] * NANO, data[name][inside], color=colour, label=legend, linewidth=1)
            panel.set_ylim(-0.15, 1.2 * float(np.max(pins["v(vdd)"])))
            panel.tick_params(labelsize=7)
            panel.grid(alpha=0.3)
            if column == 1:
                panel.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5), frameon=False)
        axes[0][column].set_title(f"{label} row {ROW}", fontsize=8)
        axes[-1][column].set_xlabel("Time (ns)", fontsize=8)
    figure.supylabel("Voltage (V)", fontsize=8)
    figure.suptitle(f"Write and read, pattern bench, extracted array, {conditions(folder)}", fontsize=10)
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    save(figure, out / "read_write_ss.png")


# STRESS RAIL
def plot_stress(runs, out):
    folder = run_folder(runs, "stress", "tt", "1.8")
    rails = table(folder / "rails.txt", ["time", "v(vdd)", "v(xmacro.vdda)"])
    pins = table(folder / "pattern.txt", ["time", "v(clk)", "v(variant)"])
    sequence = SEQUENCES[4]
    if int(round(float(np.median(pins["v(variant)"])))) != sequence.variant:
        raise PlotError(f"{folder}: pattern.txt is not from the stress sequence")
    try:
        least, greatest = rail_drop(*read_rails(folder, sequence), sequence)
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    drop = f"{least * 1e3:.1f} mV" if round(least, 4) == round(greatest, 4) else \
        f"{least * 1e3:.1f} to {greatest * 1e3:.1f} mV"
    rise, fall = sequence.stress
    windows = [("entry", ENTRY_WINDOW), ("accesses and exit", (sequence.first_edge - 0.1e-6, sequence.stop))]
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharey="row", sharex="col",
                                gridspec_kw={"height_ratios": [3, 1]})
    for column, (label, (start, end)) in enumerate(windows):
        top, bottom = axes[0][column], axes[1][column]
        inside = (rails["time"] >= start) & (rails["time"] <= end)
        time = rails["time"][inside] * MICRO
        top.plot(time, rails["v(vdd)"][inside], "--", color="grey", label="VDD")
        top.plot(time, rails["v(xmacro.vdda)"][inside], color="tab:blue", label="VDDA")
        clock = (pins["time"] >= start) & (pins["time"] <= end)
        bottom.plot(pins["time"][clock] * MICRO, pins["v(clk)"][clock], color="k", linewidth=0.8)
        for edge, name in ((rise, "STRESS rises"), (fall, "STRESS falls")):
            if start <= edge <= end:
                for panel in (top, bottom):
                    panel.axvline(edge * MICRO, color="tab:red", linewidth=0.8)
                top.text(edge * MICRO, 0.02, f" {name}", transform=top.get_xaxis_transform(), fontsize=7,
                         color="tab:red")
        top.set_title(label, fontsize=8)
        bottom.set_xlabel("Time (us)", fontsize=8)
        for panel in (top, bottom):
            panel.tick_params(labelsize=7)
            panel.grid(alpha=0.3)
    # drop window of stress.py
    accesses, clock = axes[0][1], axes[1][1]
    accesses.axvspan((rise + STRESS_WAIT) * MICRO, fall * MICRO, color="tab:blue", alpha=0.15)
    accesses.text(0.03, 0.55, f"VDD - VDDA in the\nshaded span, {drop}", transform=accesses.transAxes, fontsize=7)
    accesses.legend(fontsize=7, loc="center right")
    # cycle kinds over CLK
    for index, cycle in enumerate(sequence.cycles):
        if cycle[0] != "idle":
            clock.text(sequence.edge(index) * MICRO, 0.5, cycle[0][0].upper(), transform=clock.get_xaxis_transform(),
                       fontsize=6, ha="right", va="center")
    axes[0][0].set_ylabel("Rail (V)", fontsize=8)
    axes[1][0].set_ylabel("CLK (V)", fontsize=8)
    figure.suptitle(f"Array rail in stress mode, stress bench, extracted array, {conditions(folder)}", fontsize=10)
    figure.text(0.01, 0.01, "W write, R read; STRESS edges as the stimulus sets them", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    save(figure, out / "stress_rail.png")


# LEAST CYCLE AGAINST THE SUPPLY
CYCLE_CORNERS = ["ss", "sf"]
def cycle_result(runs, corner, vdd):
    logs = sorted(runs.glob(f"**/cycle/{corner}_vdd_{vdd}/post.log"))
    if len(logs) != 1:
        raise PlotError(f"{len(logs)} cycle logs for {corner} {vdd} V under {runs}")
    try:
        return least_cycle_of_log(logs[0].read_text())
    except MeasureError as error:
        raise PlotError(f"{logs[0]}: {error}")


def plot_cycle(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in zip(CYCLE_CORNERS, ("tab:red", "tab:purple")):
        # run folders are named ss_vdd_1.0 and ss_vdd_0.95, as str() prints the supply
        points = [(supply,) + cycle_result(runs, corner, str(supply)) for supply in CYCLE_SUPPLIES]
        axes.plot([p[0] for p in points], [p[1] for p in points], "-", color=colour, label=f"{corner} 0 C")
        for supply, least, bound in points:
            axes.plot(supply, least, "^" if bound else "o", color=colour, markersize=10 if bound else 6,
                      fillstyle="none" if bound else "full")
    axes.plot([0.9, 0.95, 1.0], [50, 40, 30], "k--", label="project budget")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("least cycle (ns)")
    axes.set_title("Extracted array, a triangle where even the longest period failed", fontsize=10)
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, out / "least_cycle.png")


PLOTS = {"ncurve": plot_ncurve, "write_sweep": plot_write, "read_write_ss": plot_read_write, "stress_rail": plot_stress, "least_cycle": plot_cycle}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build/curves"), help="folder of the signoff sim runs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}, all when none is named")
    options = parser.parse_args()
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    runs, out = Path(options.runs), Path(options.out)
    failed = []
    for name in options.plots or PLOTS:
        try:
            PLOTS[name](runs, out)
        except (PlotError, InputError) as error:
            print(f"plot_curves: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plot_curves: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
