#!/usr/bin/env python3
"""Block figures at the corner in use, the real-number model timed by them, and its agreement with the transistors."""
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cpu import print_child_cpu
from pattern import MeasureError, clock_edges, crossings, read_checks, read_table
from sequence import COLUMNS, HALF, SEQUENCES
from stimulus import SOURCE_RESISTANCE, stimulus

ROOT = Path(__file__).resolve().parent.parent
SEQUENCE = SEQUENCES[7]
READ_INDEX = 2  # the read of row 7, which turns every output
ROW = 7
COLUMN = 7
STRESS_STEP = 0.15  # VREF below VDD, as the tester sets it
# Splits of the sense runs, from the offset limit up to the supply, as the deck writes them
SPLITS = (("40_mv", "0.04"), ("80_mv", "0.08"), ("160_mv", "0.16"), ("320_mv", "0.32"),
          ("half_supply", "vdd / 2"), ("supply", "vdd"))
PATH_TAIL = 1e-6
SAMPLE_POINT_NS = 49.5  # where the model bench and the pattern bench judge a read, 0.5 ns before the next edge
STRESS_EDGE = 100e-9
CYCLE_FLOP = "v(xmacro.xctrl.act)"
STRESS_STOP = 8e-6
SETTLED_SHARE = 0.1
NGSPICE_MINUTES = 20


# DECKS
def deck_head(title, header, netlist, assemblies=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in assemblies]
    lines += [".option klu bypass=1 trtol=1 num_threads=1"]
    return lines


def pin_sources(sequence):
    lines = []
    for pin in stimulus(sequence):
        lines.append(pin.source("model", f"{pin.name}_source", "0", "{vdd}"))
        lines.append(f"rpin_{pin.name} {pin.name}_source {pin.name} {SOURCE_RESISTANCE}")
    return lines


# The cycle flop starts idle, as in the other whole-macro benches.
CYCLE_IDLE = (".ic v(xmacro.xctrl.act)=0 v(xmacro.xctrl.xactive.m1)=0 "
              "v(xmacro.xctrl.xactive.m2)={vdd} v(xmacro.xctrl.xactive.s1)={vdd}")


def idle_start():
    # The rail also starts charged, so the preloaded cells keep their state.
    return [f".include {ROOT / 'spice' / 'preload_checker.inc'}", ".ic v(xmacro.vdda)={vdd}", CYCLE_IDLE]


def bus(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def path_deck(header, netlist, loads):
    """Control and decoder driving the array's measured loads, with the columns' gates on SAE, CLOCK and WE."""
    words = bus("d", COLUMNS)
    outputs = bus("q", COLUMNS)
    lines = deck_head("VESTA-RETAIN model block: clock to wordline, replica and SAE", header, netlist,
                      ["ctrl.spice", "rowdec.spice"])
    lines += ["", "* READ PATH ON LUMPED ARRAY LOADS",
              f".subckt readpath CLK CEN WEN A0 A1 A2 A3 {words.upper()} {outputs.upper()} VDD VSS",
              "xctrl CLK CEN WEN A0 A1 A2 A3 RWL PCHB WLEN WWLEN WE SAE CLOCK ADDR0 ADDR1 ADDR2 ADDR3 VDD VSS ctrl",
              "xrowdec ADDR0 ADDR1 ADDR2 ADDR3 WLEN WWLEN " + bus("WL", 16) + " " + bus("WWL", 16)
              + " RWL VDD VSS rowdec",
              f"cpchb PCHB VSS {loads['pchb']:.4e}", f"creplica RWL VSS {loads['rwl']:.4e}"]
    for row in range(16):
        lines += [f"cwl{row} WL{row} VSS {loads['wl']:.4e}", f"cwwl{row} WWL{row} VSS {loads['wwl']:.4e}"]
    for column in range(COLUMNS):
        lines += [f"xwrite{column} CLOCK D{column} WE BL{column} BLB{column} VDD VSS wdrv",
                  f"xsense{column} BL{column} BLB{column} SAE Q{column} VDD VSS sa",
                  f"cbl{column} BL{column} VSS {loads['bl']:.4e}", f"cblb{column} BLB{column} VSS {loads['bl']:.4e}"]
    lines += ["cw_clock CLOCK VSS 12f", "cw_we WE VSS 12f", "cw_sae SAE VSS 12f", ".ends readpath", ""]
    lines += pin_sources(SEQUENCE)
    # The bitlines have no cells here, so they start precharged and stay there.
    lines += [CYCLE_IDLE]
    lines += [f".ic v(xmacro.bl{column})={{vdd}} v(xmacro.blb{column})={{vdd}}" for column in range(COLUMNS)]
    lines += ["vvdd vdd 0 {vdd}",
              f"xmacro clk cen wen a0 a1 a2 a3 {words} {outputs} vdd 0 readpath"]
    lines += [f"cq{column} q{column} 0 10f" for column in range(COLUMNS)]
    # The run goes on for a microsecond after the last edge, so that a wordline far too slow for
    # the cycle still gives a delay rather than no figure.
    signals = f"v(vdd) v(clk) v(xmacro.wl{ROW}) v(xmacro.rwl) v(xmacro.sae) v(xmacro.xctrl.act)"
    lines += [".control", f"save {signals}", f"tran 0.1n {SEQUENCE.stop + PATH_TAIL:.4e} 0 10n uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata path.txt {signals}",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def macro_deck(header, netlist):
    """The whole macro, header included, reading rows 6 and 7."""
    words = bus("d", COLUMNS)
    outputs = bus("q", COLUMNS)
    lines = deck_head("VESTA-RETAIN model comparison: a read on the whole macro", header, netlist,
                      ["vesta_retain.spice", "ctrl.spice", "rowdec.spice"])
    lines += pin_sources(SEQUENCE) + idle_start()
    lines += ["vvdd vdd 0 {vdd}", "vstress stress 0 0", "vref vref 0 0",
              f"xmacro clk cen wen a0 a1 a2 a3 {words} {outputs} stress vref vdd 0 vesta_retain"]
    lines += [f"cq{column} q{column} 0 10f" for column in range(COLUMNS)]
    signals = "v(vdd) v(clk) " + " ".join(f"v(q{column})" for column in range(COLUMNS))
    column = f"v(xmacro.sae) v(xmacro.bl{COLUMN}) v(xmacro.blb{COLUMN})"
    lines += [".control", f"save {signals} {column}", f"tran 0.1n {SEQUENCE.stop:.4e} 0 10n uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata macro.txt {signals}",
              f"wrdata column.txt v(vdd) v(clk) {column}",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Each net sits at its resting level on its own source, which steps it in its own window; the
# charge that the source gives over the step is the net's load. The windows run in turn.
LOADS = (  # name, node, resting level, stepped level
    ("pchb", "pchb", "{vdd}", "0"),
    ("bl", f"bl{COLUMN}", "{vdd}", "{vdd / 2}"),
    ("wl", f"wl{ROW}", "0", "{vdd}"),
    ("wwl", f"wwl{ROW}", "0", "{vdd}"),
    ("rwl", "rwl", "0", "{vdd}"),
    ("vdda", "vdda", "{vdd}", f"{{vdd - {STRESS_STEP}}}"))
WINDOW = 10e-9
RAMP = 1e-9
# Against a 0.1 ns largest step every charge moved by at most 0.6% at tt 1.2 V, in 72% of the time.
LOADS_STEP = 0.25e-9
CURRENT_WINDOW = "wl"  # the window whose wordline high reads the cell of row 7 and column 7


def load_step(name, supply):
    """Each net's step in volts: the bitline swings to half supply as in a read, the rail by the stress drop."""
    if name == "bl":
        return supply / 2
    if name == "vdda":
        return STRESS_STEP
    return supply


def loads_deck(header, netlist):
    """The extracted array alone, with the sense amplifier and write driver on one column."""
    lines = deck_head("VESTA-RETAIN model block: loads of the extracted array", header, netlist)
    wordlines = " ".join(f"wl{row}" if row == ROW else "0" for row in range(16))
    writelines = " ".join(f"wwl{row}" if row == ROW else "0" for row in range(16))
    lines += ["vvdd vdd 0 {vdd}", "vsae sae 0 0", "vwe we 0 0", "vclock clock 0 0", "vdata data 0 0",
              f"xarray {bus('bl', COLUMNS)} {bus('blb', COLUMNS)} {wordlines} {writelines} rwl pchb vdda vdd 0 array",
              f"xsense bl{COLUMN} blb{COLUMN} sae q vdd 0 sa",
              f"xwrite clock data we bl{COLUMN} blb{COLUMN} vdd 0 wdrv",
              "cq q 0 10f"]
    for column in range(COLUMNS):
        if column != COLUMN:
            lines += [f"vbl{column} bl{column} 0 {{vdd}}"]
        lines += [f"vblb{column} blb{column} 0 {{vdd}}"]
    measures = []
    for index, (name, node, rest, stepped) in enumerate(LOADS):
        start = index * WINDOW * 1e9
        ramp = RAMP * 1e9
        half = start + WINDOW * 1e9 / 2
        lines.append(f"v{name} {node} 0 pwl(0 {rest} {start + ramp:g}n {rest} {start + 2 * ramp:g}n {stepped} "
                     f"{half:g}n {stepped} {half + ramp:g}n {rest})")
        measures.append(f"meas tran charge_{name} integ i(v{name}) from={start:g}n to={half:g}n")
        if name == CURRENT_WINDOW:
            # The bitline's source holds it at VDD while this wordline is high, and carries the
            # extracted cell's read current.
            measures.append(f"meas tran array_current find i(vbl) at={half - 0.1:g}n")
    preload = (ROOT / "spice" / "preload_checker.inc").read_text().replace("xmacro.xarray.", "xarray.")
    lines += [line for line in preload.split("\n") if line.startswith(".ic")]
    lines += [".control", "save v(vdd) " + " ".join(f"i(v{name})" for name, _, _, _ in LOADS),
              f"tran 10p {len(LOADS) * WINDOW:.4e} 0 {LOADS_STEP:.4e} uic"] + measures
    lines += ["let supply = v(vdd)[0]",
              "echo \"supply_v $&supply\" > loads.txt"]
    lines += [f"echo \"charge_{name} $&charge_{name}\" >> loads.txt" for name, _, _, _ in LOADS]
    lines += ["echo \"array_current $&array_current\" >> loads.txt"]
    lines += ["rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl_lines(name, plus, minus, points):
    """A PWL source over (time in s, volts) points, continued four points a line."""
    pairs = [f"{time * 1e9:.5g}n {volts:.5g}" for time, volts in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines.append("+ )")
    return lines


def cell_deck(header, netlist, rise, sense_s):
    """Read current of a cell storing 0 on its BL side, rail at VDD and at the stress drop, and the
    charges that a cell takes from its bitlines, held at VDD, as the path run's wordline rises to SAE."""
    lines = deck_head("VESTA-RETAIN model block: cell read current", header, netlist)
    lines += ["vvdd vdd 0 {vdd}", f"vstressed stressed 0 {{vdd - {STRESS_STEP}}}",
              "vbl bl 0 {vdd}", "vblb blb 0 {vdd}", "vbls bls 0 {vdd}", "vblbs blbs 0 {vdd}",
              "vblh blh 0 {vdd / 2}", "vblbh blbh 0 {vdd}", "vblr blr 0 {vdd}", "vblbr blbr 0 {vdd}",
              "xcell bl blb vdd 0 vdd 0 bitcell",
              "xstressed bls blbs vdd 0 stressed 0 bitcell",
              "xhalf blh blbh vdd 0 vdd 0 bitcell",
              "xrise blr blbr wlr 0 vdd 0 bitcell"]
    lines += pwl_lines("vwlr", "wlr", "0", rise)
    # A wordline too slow for the cycle runs this transient to a microsecond, so the largest step
    # follows the run's length.
    step = max(20e-12, sense_s / 500)
    # The inner nodes start where the hold leaves them, as in the macro between reads.
    lines += [".nodeset v(xcell.q)=0 v(xcell.qb)={vdd} v(xstressed.q)=0 v(xstressed.qb)={vdd}",
              ".nodeset v(xhalf.q)=0 v(xhalf.qb)={vdd} v(xrise.q)=0 v(xrise.qb)={vdd}",
              ".control", "op",
              "let nominal = -i(vbl) * 1e6", "let stressed = -i(vbls) * 1e6", "let half = -i(vblh) * 1e6",
              "let bump = v(xcell.q)", "let bump_stressed = v(xstressed.q)",
              "echo \"read_current_ua $&nominal\" > cell.txt",
              "echo \"read_current_stress_ua $&stressed\" >> cell.txt",
              "echo \"read_current_half_ua $&half\" >> cell.txt",
              "echo \"read_bump_v $&bump\" >> cell.txt",
              "echo \"read_bump_stress_v $&bump_stressed\" >> cell.txt",
              "save i(vblr) i(vblbr) v(wlr)",
              f"tran 5p {sense_s:.5e} 0 {step:.3e}",
              f"meas tran rise_bl integ i(vblr) from=0 to={sense_s:.5e}",
              f"meas tran rise_blb integ i(vblbr) from=0 to={sense_s:.5e}",
              "let bitline_fc = -rise_bl * 1e15", "let other_fc = -rise_blb * 1e15",
              "echo \"rise_charge_fc $&bitline_fc\" >> cell.txt",
              "echo \"other_half_charge_fc $&other_fc\" >> cell.txt",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sense_deck(header, netlist, bitline_farad):
    """Sense amplifiers side by side, each resolving one split from bitlines of the measured capacitance."""
    lines = deck_head("VESTA-RETAIN model block: sense time against split", header, netlist)
    lines += ["vvdd vdd 0 {vdd}", "vsae sae_source 0 pwl(0 0 5n 0 5.5n {vdd})",
              "rsae sae_source sae 1k"]
    for index, (_, split) in enumerate(SPLITS):
        lines += [f"vbl{index} bl{index}_source 0 {{vdd}}",
                  f"vblb{index} blb{index}_source 0 pwl(0 {{vdd}} 1n {{vdd}} 3n {{vdd - {split}}})",
                  f"rbl{index} bl{index}_source bl{index} 1k",
                  f"rblb{index} blb{index}_source blb{index} 1k",
                  f"cbl{index} bl{index} 0 {bitline_farad:.4e}",
                  f"cblb{index} blb{index} 0 {bitline_farad:.4e}",
                  f"xsense{index} bl{index} blb{index} sae q{index} vdd 0 sa",
                  f"cq{index} q{index} 0 10f",
                  f".ic v(xsense{index}.lq)=0 v(xsense{index}.lqb)={{vdd}}"]
    signals = "v(vdd) v(sae) " + " ".join(f"v(q{index})" for index in range(len(SPLITS)))
    lines += [".control", f"save {signals}", "tran 10p 15n 0 50p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata sense.txt {signals}", "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_deck(header, netlist, rail_farad):
    """The header entering stress mode with the array rail's measured capacitance as its load."""
    lines = deck_head("VESTA-RETAIN model block: stress entry of the array rail", header, netlist)
    lines += ["vvdd vdd 0 {vdd}",
              f"vref vref_source 0 {{vdd - {STRESS_STEP}}}", "rref vref_source vref 1k",
              f"vstress stress_source 0 pwl(0 0 {STRESS_EDGE * 1e9 - 0.25:g}n 0 {STRESS_EDGE * 1e9 + 0.25:g}n {{vdd}})",
              f"rstress stress_source stress {SOURCE_RESISTANCE}",
              "xheader vdd vdda stress vref 0 header",
              f"carray vdda 0 {rail_farad:.4e}",
              ".ic v(vdda)={vdd}"]
    signals = "v(vdd) v(stress) v(vref) v(vdda)"
    lines += [".control", f"save {signals}", f"tran 1n {STRESS_STOP:.4e} 0 20n uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata header.txt {signals}",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASURES
def first_crossing(table, name, level, rising, after):
    times = crossings(table["time"], table[name], level, rising)
    times = times[times > after]
    if not len(times):
        raise MeasureError(f"{name} does not cross {level:.3f} V after {after * 1e9:.1f} ns")
    return times[0]


def path_figures(table):
    """Clock to wordline, wordline to replica and replica to SAE of the read of row 7, in ns.

    An edge that never comes is taken at the end of the run, so a read that never completes shows
    as a slow one, as in the pattern bench.
    """
    edges = clock_edges(table, SEQUENCE)
    edge = edges[READ_INDEX]
    level = HALF * table["v(vdd)"][-1]
    times = {}
    for name in (f"v(xmacro.wl{ROW})", "v(xmacro.rwl)", "v(xmacro.sae)"):
        try:
            times[name] = first_crossing(table, name, level, True, edge)
        except MeasureError as error:
            print(f"model: {error}; taken at the end of the run", file=sys.stderr)
            times[name] = table["time"][-1]
    wordline, replica, sense = times.values()
    # A read whose edge the cycle flop did not take, because a slow cycle still ran, never completes.
    end = table["time"][-1]
    following = edges[READ_INDEX + 1] if READ_INDEX + 1 < len(edges) else end
    window = (table["time"] > edge) & (table["time"] < following)
    if not len(crossings(table["time"][window], table[CYCLE_FLOP][window], level, rising=True)):
        print("model: the cycle flop did not take the read's edge; the read never completes", file=sys.stderr)
        wordline = replica = sense = end
    if not edge < wordline <= sense or not replica <= sense:
        raise MeasureError("the read's wordline, replica and SAE edges are out of order")
    return {"wordline_ns": (wordline - edge) * 1e9, "replica_ns": (replica - wordline) * 1e9,
            "sae_ns": (sense - replica) * 1e9}


def wordline_rise(table, path):
    """The read of row 7's wordline from its clock edge to SAE, as (time after the edge, volts)."""
    edge = clock_edges(table, SEQUENCE)[READ_INDEX]
    sense = edge + (path["wordline_ns"] + path["replica_ns"] + path["sae_ns"]) * 1e-9
    time = table["time"]
    wordline = table[f"v(xmacro.wl{ROW})"]
    inside = (time > edge) & (time < sense)
    points = [(0.0, float(np.interp(edge, time, wordline)))]
    points += [(float(moment - edge), float(volts)) for moment, volts in zip(time[inside], wordline[inside])]
    points.append((sense - edge, float(np.interp(sense, time, wordline))))
    return points, sense - edge


def cell_figures(cell, array_current, path):
    """The model's read currents, its current start and the other half's charge.

    The extracted cell's current at VDD sets the scale, and the schematic cell the fall of the
    current with the bitline and the rail. The charge that the rising wordline lets the schematic
    cell take from BL by SAE equals its full current from CURRENT_START_NS after the wordline's
    half-supply point.
    """
    schematic = cell["read_current_ua"]
    if schematic <= 0 or array_current <= 0:
        raise MeasureError("a read current is not positive")
    # Far from the schematic cell's current, the extracted cell is not reading a zero on BL.
    if not 0.5 < array_current / schematic < 2:
        raise MeasureError(f"the extracted cell reads {array_current:.3g} uA against {schematic:.3g} uA")
    develop_ns = path["replica_ns"] + path["sae_ns"]
    return {"schematic_read_current_ua": schematic,
            "read_current_ua": array_current,
            "read_current_half_ua": array_current * cell["read_current_half_ua"] / schematic,
            "read_current_stress_ua": array_current * cell["read_current_stress_ua"] / schematic,
            "current_start_ns": develop_ns - cell["rise_charge_fc"] / schematic,  # fC / uA is ns
            "other_half_charge_fc": cell["other_half_charge_fc"]}


def load_capacitances(values):
    """Each net's charge over its step, in farads."""
    loads = {}
    for name, _, _, _ in LOADS:
        capacitance = abs(values[f"charge_{name}"]) / load_step(name, values["supply_v"])
        if not 1e-16 < capacitance < 1e-9:
            raise MeasureError(f"the {name} load of {capacitance:.3g} F is out of range")
        loads[name] = capacitance
    return loads


SENSE_RISE_SHARE = 0.01  # how much slower a larger split may sense than the one below it


def sense_figures(table):
    """SAE to Q at each split, in ns.

    A larger split senses at least as fast, within a share for the simulator's step, and the
    offset limit's split strictly slower than the supply's.
    """
    level = HALF * table["v(vdd)"][-1]
    enable = first_crossing(table, "v(sae)", level, True, 0.0)
    times = [first_crossing(table, f"v(q{index})", level, True, enable) - enable
             for index in range(len(SPLITS))]
    for (name, _), smaller, larger in zip(SPLITS[1:], times, times[1:]):
        if larger > smaller * (1 + SENSE_RISE_SHARE):
            raise MeasureError(f"the {name.replace('_', ' ')} split senses slower than the split below it")
    if times[0] <= times[-1]:
        raise MeasureError("the offset limit's split does not sense slower than the supply's")
    return {f"sense_{name}_ns": time * 1e9 for (name, _), time in zip(SPLITS, times)}


def rail_figures(table):
    """Regulation error against VREF and the settling time after STRESS rises."""
    time = table["time"]
    rail = table["v(vdda)"]
    supply = table["v(vdd)"][-1]
    edge = first_crossing(table, "v(stress)", HALF * supply, True, 0.0)
    tail = time >= time[-1] - 0.5e-6
    if time[-1] - edge < 2e-6 or np.count_nonzero(tail) < 3:
        raise MeasureError("header.txt does not cover the settled rail")
    final = float(np.mean(rail[tail]))
    step = supply - final
    if step <= 0:
        raise MeasureError("the array rail did not fall in stress mode")
    if abs(rail[tail][-1] - rail[tail][0]) > 0.01 * step:
        raise MeasureError("the array rail is still moving at the end of the run")
    outside = np.nonzero((time > edge) & (np.abs(rail - final) > SETTLED_SHARE * step))[0]
    settled = time[outside[-1]] if len(outside) else edge
    if settled > time[-1] - 0.5e-6:
        raise MeasureError("the array rail is still moving at the end of the run")
    return {"drop_mv": step * 1000, "regulation_error_mv": (final - float(np.mean(table["v(vref)"][tail]))) * 1000,
            "stress_settle_ns": (settled - edge) * 1e9}


def read_values(path):
    """name value lines that a deck echoed."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            name, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path.name} line {number} is not a name and a number") from None
        if len(words) != 2 or not math.isfinite(value):
            raise MeasureError(f"{path.name} line {number} is not a name and a number")
        values[name] = value
    return values


def macro_access(table):
    """Bit errors and the worst clock-to-output time of the macro's reads, as the pattern bench takes them."""
    edges = clock_edges(table, SEQUENCE)
    errors, access = read_checks(table, SEQUENCE, edges)
    if errors:
        raise MeasureError(f"the macro read {errors} bits wrong")
    if access is None:
        raise MeasureError("no output turned in the macro's reads")
    return access * 1e9


def macro_split(table):
    """Bitline split of the read of row 7 at SAE, in mV."""
    edge = clock_edges(table, SEQUENCE)[READ_INDEX]
    sense = first_crossing(table, "v(xmacro.sae)", HALF * table["v(vdd)"][-1], True, edge)
    split = np.interp(sense, table["time"], table[f"v(xmacro.bl{COLUMN})"] - table[f"v(xmacro.blb{COLUMN})"])
    return abs(float(split)) * 1000


def agreement_pct(model_ns, transistors_ns):
    if transistors_ns <= 0:
        raise MeasureError("the transistor access time is not positive")
    return 100.0 * abs(model_ns - transistors_ns) / transistors_ns


# MODEL RUN
PARAMETERS = {
    "CLOCK_TO_WORDLINE_NS": "wordline_ns", "WORDLINE_TO_REPLICA_NS": "replica_ns",
    "REPLICA_TO_SAE_NS": "sae_ns", "CURRENT_START_NS": "current_start_ns",
    "READ_CURRENT_UA": "read_current_ua", "READ_CURRENT_STRESS_UA": "read_current_stress_ua",
    "READ_CURRENT_HALF_UA": "read_current_half_ua", "OTHER_HALF_CHARGE_FC": "other_half_charge_fc",
    "BITLINE_FF": "bitline_ff",
    **{f"SENSE_{name.upper()}_NS": f"sense_{name}_ns" for name, _ in SPLITS},
    "REGULATION_ERROR_V": "regulation_error_mv", "STRESS_SETTLE_NS": "stress_settle_ns"}


def figures_include(figures):
    values = []
    for parameter, name in PARAMETERS.items():
        value = figures[name] / 1000 if parameter == "REGULATION_ERROR_V" else figures[name]
        values.append(f"  .{parameter}({value:.6g})")
    return "// Written by scripts/model.py from the block runs of this corner.\n" + ",\n".join(values) + "\n"


MODEL_FIGURES = ("model_access_ns", "model_split_mv", "model_stress_access_ns", "model_stress_split_mv",
                 "model_errors")
MODEL_CHECKS = ("unknown_enable_word", "unknown_enable_other_word", "unknown_enable_and_address",
                "retention_before", "stress_rail_retention")


def model_output(text):
    """The model bench's figures, and its failed checks as model_check_failures.

    Every figure and every check must be printed once, and a check says pass or fail.
    """
    values, checks = {}, {}
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.replace("=", " ").split()
        if not words:
            continue
        if words[0] == "model_check":
            if len(words) != 3 or words[1] not in MODEL_CHECKS or words[2] not in ("pass", "fail"):
                raise MeasureError(f"model bench line {number} is not a known check and pass or fail")
            if words[1] in checks:
                raise MeasureError(f"the model bench printed check {words[1]} twice")
            checks[words[1]] = words[2]
        elif words[0] in MODEL_FIGURES:
            try:
                value = float(words[1]) if len(words) == 2 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"model bench line {number} is not a figure and a number")
            if words[0] in values:
                raise MeasureError(f"the model bench printed {words[0]} twice")
            values[words[0]] = value
    missing = sorted(set(MODEL_FIGURES) - set(values)) + sorted(set(MODEL_CHECKS) - set(checks))
    if missing:
        raise MeasureError(f"the model bench printed no {', '.join(missing)}")
    failed = [name for name in MODEL_CHECKS if checks[name] == "fail"]
    for name in failed:
        print(f"model: check {name} failed", file=sys.stderr)
    values["model_check_failures"] = len(failed)
    return values


def run_model(folder, figures, supply):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    (folder / "figures.svh").write_text(figures_include(figures))
    binary = folder / "model_bench.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), f"-DSUPPLY={supply}", "-o", str(binary),
         str(ROOT / "benches" / "model_bench.sv"), str(ROOT / "model" / "vesta_retain.sv")],
        capture_output=True, text=True, timeout=120)
    (folder / "model_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise MeasureError("the model bench does not compile; see model_compile.log")
    model_run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120,
                               cwd=folder)
    (folder / "model_run.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise MeasureError("the model bench failed; see model_run.log")
    return model_output(model_run.stdout)


def model_access(values):
    """The model's access, or at least the bench's sample point where a read or a check went wrong."""
    if values["model_errors"] or values["model_check_failures"]:
        return max(values["model_access_ns"], values["model_stress_access_ns"], SAMPLE_POINT_NS)
    return values["model_access_ns"]


def split_error_pct(model_mv, macro_mv):
    if macro_mv <= 0:
        raise MeasureError("the macro's split at SAE is not positive")
    return 100.0 * abs(model_mv - macro_mv) / macro_mv


# NGSPICE
def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}.sp ran past {NGSPICE_MINUTES} minutes") from None
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").is_file() else ""
    if result.returncode != 0 or "error" in log.lower():
        failed = [line for line in log.split("\n") if "error" in line.lower()]
        raise MeasureError(f"{name}.sp failed: {failed[:1] or result.returncode}")
    return log


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def main(arguments=None):
    # The project row at 1.0 V sets the parameter transistors to 0, since the pattern bench
    # already reads the macro there; the agreement row at typical leaves it unset.
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", type=float, default=float(os.environ.get("SIGNOFF_TRANSISTORS", "1")),
                        help="1 also reads the whole macro and prints the agreement, 0 does not")
    options = parser.parse_args(arguments)
    if options.transistors not in (0, 1):
        parser.error("transistors is 0 or 1")
    try:
        folder, header, netlist, supply = environment()
        figures = {}
        simulate(folder, "loads", loads_deck(header, netlist))
        load_values = read_values(folder / "loads.txt")
        loads = load_capacitances(load_values)
        figures.update({f"{name}_ff": value * 1e15 for name, value in loads.items()})
        figures["bitline_ff"] = figures.pop("bl_ff")
        simulate(folder, "path", path_deck(header, netlist, loads))
        path_table = read_table(folder / "path.txt", ["time", "v(vdd)", "v(clk)", f"v(xmacro.wl{ROW})",
                                                      "v(xmacro.rwl)", "v(xmacro.sae)", CYCLE_FLOP])
        path = path_figures(path_table)
        figures.update(path)
        rise, sense_s = wordline_rise(path_table, path)
        simulate(folder, "cell", cell_deck(header, netlist, rise, sense_s))
        cell = read_values(folder / "cell.txt")
        # The node that stores zero rises only by the read bump, far below its trip point.
        if max(cell["read_bump_v"], cell["read_bump_stress_v"]) > 0.3 * supply:
            raise MeasureError("the read-current cell did not hold its zero")
        # The bitline's source gives the current, so it reads negative.
        figures.update(cell_figures(cell, -load_values["array_current"] * 1e6, path))
        simulate(folder, "sense", sense_deck(header, netlist, loads["bl"]))
        figures.update(sense_figures(read_table(folder / "sense.txt",
                                                ["time", "v(vdd)", "v(sae)"]
                                                + [f"v(q{index})" for index in range(len(SPLITS))])))
        simulate(folder, "header", header_deck(header, netlist, loads["vdda"]))
        figures.update(rail_figures(read_table(folder / "header.txt",
                                               ["time", "v(vdd)", "v(stress)", "v(vref)", "v(vdda)"])))
        figures.update(run_model(folder, figures, supply))
        if options.transistors == 1:
            simulate(folder, "macro", macro_deck(header, netlist))
            names = ["time", "v(vdd)", "v(clk)"] + [f"v(q{column})" for column in range(COLUMNS)]
            figures["macro_access_ns"] = macro_access(read_table(folder / "macro.txt", names))
            figures["macro_split_mv"] = macro_split(read_table(
                folder / "column.txt", ["time", "v(vdd)", "v(clk)", "v(xmacro.sae)", f"v(xmacro.bl{COLUMN})",
                                        f"v(xmacro.blb{COLUMN})"]))
    except (MeasureError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    access = model_access(figures)
    print(f"access_ns = {access:.4g}")
    if "macro_access_ns" in figures:
        print(f"access_error_pct = {agreement_pct(access, figures['macro_access_ns']):.3g}")
        print(f"split_error_pct = {split_error_pct(figures['model_split_mv'], figures['macro_split_mv']):.3g}")
    print_child_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
