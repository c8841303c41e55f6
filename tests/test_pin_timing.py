import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pin_timing  # noqa: E402
import stimulus  # noqa: E402
from pattern import MeasureError  # noqa: E402
from sequence import COLUMNS, PIN_SWEEPS, SEQUENCES, PinSweep, flipping, span, sweep_order  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "pin_timing_known" / "captures.csv"
SUPPLY = 1.0
EXPECTED = {"setup_cen_ns": 1.2, "hold_cen_ns": -0.3, "setup_wen_ns": 0.8, "hold_wen_ns": 0.35,
            "setup_a_ns": 0.5, "hold_a_ns": 0.05, "setup_d_ns": -0.7, "hold_d_ns": 1.65}


def figures(arguments, capsys):
    status = pin_timing.main(arguments)
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def edited(tmp_path, change):
    """The known table with change applied to each row but the header."""
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "captures.csv"
    path.write_text("\n".join([lines[0]] + [change(line) for line in lines[1:]]) + "\n")
    return path


# CAPTURE TABLES
# Each group and polarity has its own setup and hold, on a 50 ps grid, with late and bad captures
# between them. CEN and A bind on their falls, WEN and the D setup on their rises.
def test_known_table(capsys):
    status, values = figures(["--table", str(KNOWN)], capsys)
    assert status == 0
    assert values == pytest.approx(EXPECTED, abs=1e-6)


def test_swapped_polarity_gives_the_same_worst(tmp_path, capsys):
    def swap(line):
        fields = line.split(",")
        fields[2] = {"rise": "fall", "fall": "rise"}[fields[2]]
        return ",".join(fields)
    status, values = figures(["--table", str(edited(tmp_path, swap))], capsys)
    assert status == 0
    assert values == pytest.approx(EXPECTED, abs=1e-6)
    record = pin_timing.least_values(pin_timing.read_captures(tmp_path / "captures.csv"))
    assert record["cen"]["setup_rise"][0] == pytest.approx(1.2e-9)
    assert record["cen"]["setup_fall"][0] == pytest.approx(0.6e-9)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_worse_polarity_sets_the_figure(worse):
    # Unequal setups in both orders: 0.3 ns and 0.6 ns, whichever polarity has the longer.
    captures = []
    for offset in np.arange(-1.0, 0.51, 0.05):
        for polarity, setup in (("rise", 0.3), ("fall", 0.6)):
            if polarity == worse:
                setup = 0.6
            elif worse == "rise":
                setup = 0.3
            outcome = "new" if offset <= -setup + 1e-9 else ("old" if offset > 0.2 else "bad")
            captures.append(pin_timing.Capture("a", "a0", polarity, offset * 1e-9, outcome, 1e-9))
    assert pin_timing.least_setup(captures) == pytest.approx(0.6e-9)
    side = [capture for capture in captures if capture.polarity != worse]
    assert pin_timing.least_setup(side) == pytest.approx(0.3e-9)
    other = {"rise": "fall", "fall": "rise"}
    swapped = [pin_timing.Capture("a", "a0", other[capture.polarity], capture.offset, capture.outcome,
                                  capture.delay) for capture in captures]
    assert pin_timing.least_setup(swapped) == pytest.approx(0.6e-9)


def test_late_capture_counts_as_a_failure(tmp_path, capsys):
    # CEN falling at -1.25 ns taken late moves the setup out to 1.3 ns.
    def late(line):
        return line.replace("cen,cen,fall,-1.2500,new", "cen,cen,fall,-1.2500,late")
    status, values = figures(["--table", str(edited(tmp_path, late))], capsys)
    assert status == 0 and values["setup_cen_ns"] == pytest.approx(1.3)


def test_one_bit_sets_a_bus(tmp_path, capsys):
    # One data bit failing at 1.7 ns after the edge moves the data hold to 1.75 ns.
    def bit(line):
        return line.replace("d,d2,rise,1.7000,old", "d,d2,rise,1.7000,bad")
    status, values = figures(["--table", str(edited(tmp_path, bit))], capsys)
    assert status == 0 and values["hold_d_ns"] == pytest.approx(1.75)


def test_sweep_that_never_fails_has_no_figure():
    captures = [pin_timing.Capture("cen", "cen", "fall", offset * 1e-9, "new", 1e-9)
                for offset in np.arange(-1.0, 0.0, 0.05)]
    with pytest.raises(MeasureError, match="stops short"):
        pin_timing.least_setup(captures)


def test_sweep_that_starts_failed_has_no_figure():
    captures = [pin_timing.Capture("cen", "cen", "fall", offset * 1e-9, "bad")
                for offset in np.arange(-1.0, 0.0, 0.05)]
    with pytest.raises(MeasureError, match="earliest"):
        pin_timing.least_setup(captures)


def test_coarse_step_at_the_figure_fails():
    captures = [pin_timing.Capture("cen", "cen", "fall", -1.0e-9, "new", 1e-9),
                pin_timing.Capture("cen", "cen", "fall", -0.9e-9, "bad")]
    with pytest.raises(MeasureError, match="100 ps from"):
        pin_timing.least_setup(captures)
    captures = [pin_timing.Capture("cen", "cen", "fall", 0.4e-9, "bad"),
                pin_timing.Capture("cen", "cen", "fall", 0.5e-9, "old", 1e-9)]
    with pytest.raises(MeasureError, match="100 ps from"):
        pin_timing.least_hold(captures)


@pytest.mark.parametrize("change", [
    lambda line: line.replace("0.9000", "0.9x00", 1),
    lambda line: line.rsplit(",", 1)[0],
    lambda line: line.replace(",new,", ",taken,"),
    lambda line: line.replace(",rise,", ",up,"),
    lambda line: line.replace("0.9000", "nan", 1),
])
def test_garbled_table_fails(tmp_path, capsys, change):
    status, values = figures(["--table", str(edited(tmp_path, change))], capsys)
    assert status != 0 and not values


def test_missing_group_fails(tmp_path, capsys):
    lines = [line for line in KNOWN.read_text().splitlines() if not line.startswith("wen,")]
    (tmp_path / "captures.csv").write_text("\n".join(lines) + "\n")
    status, values = figures(["--table", str(tmp_path / "captures.csv")], capsys)
    assert status != 0 and not values


def test_missing_or_empty_table_fails(tmp_path, capsys):
    status, values = figures(["--table", str(tmp_path / "none.csv")], capsys)
    assert status != 0 and not values
    (tmp_path / "empty.csv").write_text("")
    status, values = figures(["--table", str(tmp_path / "empty.csv")], capsys)
    assert status != 0 and not values


def test_table_round_trip(tmp_path):
    captures = pin_timing.read_captures(KNOWN)
    pin_timing.write_captures(tmp_path / "again.csv", captures)
    assert (tmp_path / "again.csv").read_text() == KNOWN.read_text()


# WAVEFORMS
# A small sweep run through ideal flops: each takes the value after a move at or before -SETUP,
# keeps the one before at or after HOLD, and between them drifts to half the supply.
SETUP = {"cen": 0.30e-9, "wen": 0.20e-9, "a": 0.15e-9, "d": -0.50e-9}
HOLD = {"cen": -0.10e-9, "wen": 0.25e-9, "a": 0.05e-9, "d": 0.80e-9}
DELAY = 0.8e-9


def small_sweep():
    window = sweep_order([-20e-9] + span(-0.6e-9, 0.5e-9), -0.05e-9)
    data = sweep_order(span(-1.0e-9, 1.2e-9), 0.2e-9)
    return PinSweep("small", 31, data, (window, window, window, window, window))


def ramp(time, start, before, after, width=20e-12):
    return before + (after - before) * np.clip((time - start) / width, 0, 1)


class Flops:
    """Ideal flops of one sweep, with hooks to spoil a capture."""

    def __init__(self, sweep, late=(), spoiled_writes=(), hover=(), busy=None, stuck=()):
        self.sweep = sweep
        self.late = late  # (pin, offset in ps) whose flop output moves 30% late
        self.spoiled_writes = spoiled_writes  # WEN offsets whose write leaves the data flops alone
        self.hover = hover  # (pin, offset in ps) whose flop output stops at 70% for 5 ns on its way
        self.busy = busy  # edge whose access holds CLEAR high past the next edge
        self.stuck = stuck  # CEN offsets in ps whose cycle flop stays at half the supply to the next edge

    def run(self, folder, variant=None, drop=None):
        sweep = self.sweep
        pins = {pin.name: pin for pin in stimulus.pin_stimulus(sweep)}
        times = [time for pin in pins.values() for time, _ in pin.points]
        grid = np.arange(0, sweep.stop + 1e-9, 0.25e-9)
        events = np.concatenate([np.array(times)[:, None] + np.array([[0, 0.25e-9, 0.5e-9]]).reshape(1, 3)])
        edges = np.array(sweep.edges())
        extra = np.concatenate([edges[:, None] + np.linspace(0, 3e-9, 61)[None, :]])
        time = np.unique(np.concatenate([grid, events.ravel(), extra.ravel()]))
        time = time[time <= sweep.stop]
        wave = {f"v({name})": np.interp(time, [t for t, _ in pin.points] + [sweep.stop + 1],
                                        [level * SUPPLY for _, level in pin.points]
                                        + [pin.points[-1][1] * SUPPLY]) for name, pin in pins.items()}
        # The idle cycles leave each flop holding its pin's first level, WEN's inverted.
        state = {pin_timing.flop_of(name): (1 - pin.points[0][1] if name in pin_timing.ACTIVE_LOW
                                            else pin.points[0][1]) * SUPPLY
                 for name, pin in pins.items() if name != "clk"}
        state[pin_timing.CYCLE_FLOP] = 0.0
        outputs = {name: np.full_like(time, level) for name, level in state.items()}
        cycles = sweep.cycles
        for number, cycle in enumerate(cycles):
            edge = cycle.edge
            write = None
            for name, offset in cycle.moves.items():
                group = pin_timing.group_of(name)
                before = [level for t, level in pins[name].points if t <= edge + offset][-1]
                after = 1 - before
                if name in pin_timing.ACTIVE_LOW:
                    before, after = 1 - before, 1 - after
                if offset <= -SETUP[group] + 1e-15:
                    value = after
                elif offset >= HOLD[group] - 1e-15:
                    value = before
                else:
                    value = 0.5
                delay = DELAY * (1.3 if (name, round(offset * 1e12)) in self.late else 1.0)
                output = pin_timing.flop_of(name)
                if (name, round(offset * 1e12)) in self.hover and value in (0, 1):
                    start = state.get(output, 0.0)
                    middle = start + 0.7 * (value * SUPPLY - start)
                    self.settle(outputs, state, output, time, edge, delay, middle)
                    self.settle(outputs, state, output, time, edge + 5e-9, delay, value * SUPPLY)
                    continue
                if name == "cen" and round(offset * 1e12) in self.stuck:
                    inside = (time > edge) & (time < edge + cycle.period)
                    outputs[output][inside] = ramp(time[inside], edge + delay, 0, 0.5 * SUPPLY)
                    continue
                if name == "cen":
                    pulse = ramp(time, edge + delay, 0, value * SUPPLY) - \
                        ramp(time, edge + 20e-9, 0, value * SUPPLY)
                    inside = (time > edge) & (time < edge + cycle.period)
                    outputs[output][inside] = pulse[inside]
                    continue
                if name == "wen":
                    write = (value, offset)
                self.settle(outputs, state, output, time, edge, delay, value * SUPPLY)
            if write is None and "d0" not in cycle.moves:
                write = (1.0, None)  # WEN low throughout the data section
            if write is not None and write[0] == 1.0 and write[1] not in self.spoiled_writes \
                    and "d0" not in cycle.moves:
                for bit in range(COLUMNS):
                    level = np.interp(edge, time, wave[f"v(d{bit})"])
                    self.settle(outputs, state, pin_timing.flop_of(f"d{bit}"), time, edge, DELAY, level)
        names = pin_timing.columns()
        clear = np.zeros_like(time)
        if self.busy is not None:
            clear = ramp(time, self.busy + 10e-9, 0, SUPPLY) - ramp(time, self.busy + 90e-9, 0, SUPPLY)
        columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY),
                   "v(variant)": np.full_like(time, variant or sweep.variant), pin_timing.CLEAR: clear}
        columns.update(wave)
        columns.update(outputs)
        if drop:
            names = [name for name in names if name != drop]
        np.savetxt(folder / "pins.txt", np.array([columns[name] for name in names]).T,
                   header=" ".join(names), comments="")

    @staticmethod
    def settle(outputs, state, output, time, edge, delay, level):
        after = time > edge
        outputs[output][after] = ramp(time[after], edge + delay, state[output], level)
        state[output] = level


@pytest.fixture
def small(monkeypatch):
    sweep = small_sweep()
    monkeypatch.setattr(pin_timing, "PIN_SWEEPS", {sweep.variant: sweep})
    return sweep


def run_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return figures([], capsys)


def grid_value(value, step=50e-12):
    """value rounded onto the 50 ps grid, in ns."""
    return round(value / step) * step * 1e9


def test_ideal_flops_give_their_setup_and_hold(tmp_path, monkeypatch, capsys, small):
    Flops(small).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    for group in SETUP:
        assert values[f"setup_{group}_ns"] == pytest.approx(grid_value(SETUP[group]), abs=2e-3)
        assert values[f"hold_{group}_ns"] == pytest.approx(grid_value(HOLD[group]), abs=2e-3)
    assert (tmp_path / "captures.csv").is_file()


def test_late_flop_output_moves_the_setup(tmp_path, monkeypatch, capsys, small):
    # ADDR0 pushed out 30% where A0 moved 0.25 ns before the edge, so 0.3 ns is the least setup.
    Flops(small, late={("a0", -250)}).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and values["setup_a_ns"] == pytest.approx(0.3, abs=2e-3)


def test_hovering_flop_output_moves_the_hold(tmp_path, monkeypatch, capsys, small):
    # ADDR0 crosses half the supply on time where A0 moved 0.1 ns after the edge, but settles
    # 5 ns late, so the least hold of A moves out to 0.15 ns.
    Flops(small, hover={("a0", 100)}).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and values["hold_a_ns"] == pytest.approx(0.15, abs=2e-3)


def test_access_still_running_at_the_next_edge_fails(tmp_path, monkeypatch, capsys, small):
    busy = next(cycle.edge for cycle in small.cycles if "cen" in cycle.moves)
    Flops(small, busy=busy).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_write_without_data_moves_the_wen_hold(tmp_path, monkeypatch, capsys, small):
    # A write taken when WEN rose 0.35 ns after the edge, with no data taken, counts as bad.
    sweep = small
    rises = [cycle.moves["wen"] for cycle in sweep.cycles if "wen" in cycle.moves]
    assert any(abs(offset - 0.35e-9) < 1e-15 for offset in rises)
    Flops(small, spoiled_writes={offset for offset in rises if abs(offset - 0.35e-9) < 1e-15}).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0 and values["hold_wen_ns"] == pytest.approx(0.4, abs=2e-3)


def test_other_variant_fails(tmp_path, monkeypatch, capsys, small):
    Flops(small).run(tmp_path, variant=2)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_output_column_fails(tmp_path, monkeypatch, capsys, small):
    Flops(small).run(tmp_path, drop="v(xmacro.addr2)")
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_truncated_run_fails(tmp_path, monkeypatch, capsys, small):
    Flops(small).run(tmp_path)
    lines = (tmp_path / "pins.txt").read_text().splitlines()
    (tmp_path / "pins.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_garbled_run_fails(tmp_path, monkeypatch, capsys, small):
    Flops(small).run(tmp_path)
    lines = (tmp_path / "pins.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "pins.txt").write_text("\n".join(lines) + "\n")
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


def test_missing_run_fails(tmp_path, monkeypatch, capsys, small):
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values


# STIMULUS
def test_plans_share_a_frame_and_order_their_moves():
    low, test = PIN_SWEEPS[9], PIN_SWEEPS[10]
    assert [cycle.edge for cycle in low.all_cycles] == [cycle.edge for cycle in test.all_cycles]
    for sweep in (low, test):
        assert sweep.stop <= low.all_cycles[-1].edge + low.all_cycles[-1].period + 1e-15
        assert sweep.edges()[-1] < sweep.stop


def middles(points):
    """Middle time and new level of each ramp of a pin."""
    return [(start + stimulus.EDGE / 2, level) for (start, _), (_, level) in zip(points[1::2], points[2::2])]


def test_moves_cross_at_their_offsets():
    sweep = small_sweep()
    pins = {pin.name: middles(pin.points) for pin in stimulus.pin_stimulus(sweep)}
    rises = np.array([time for time, level in pins["clk"] if level])
    assert len(rises) == len(sweep.all_cycles) + sweep.idle
    for cycle in sweep.cycles:
        assert min(abs(rises - cycle.edge)) < 1e-15
        for name, offset in cycle.moves.items():
            assert min(abs(np.array([time for time, _ in pins[name]]) - (cycle.edge + offset))) < 1e-15


def test_every_tested_input_but_cen_meets_an_access_and_bus_pairs_oppose():
    sweep = small_sweep()
    pins = {pin.name: pin.points for pin in stimulus.pin_stimulus(sweep)}

    def level_at(name, time):
        return [level for t, level in pins[name] if t <= time][-1]
    enable = [cycle for cycle in sweep.cycles if "cen" in cycle.moves]
    control = [cycle for cycle in sweep.cycles if "a0" in cycle.moves]
    data = [cycle for cycle in sweep.cycles if "d0" in cycle.moves]
    assert enable and control and data
    # CEN moves alone with WEN high, so each cycle that it starts is a read.
    for cycle in enable:
        assert set(cycle.moves) == {"cen"}
        assert level_at("wen", cycle.edge) == 1
    # CEN is low at every edge that tests A, WEN or D, and the data section writes.
    for cycle in control + data:
        assert level_at("cen", cycle.edge) == 0
    for cycle in data:
        assert level_at("wen", cycle.edge) == 0
    for cycle in control[:6]:
        moment = cycle.edge + max(cycle.moves.values()) + 1e-9
        assert level_at("a0", moment) != level_at("a1", moment)


def test_setup_shortens_then_hold_shortens():
    offsets = sweep_order([0.3e-9, -1e-9, 0.1e-9, -0.5e-9, 0.2e-9, -20e-9], 0.0)
    assert offsets == pytest.approx([-20e-9, -1e-9, -0.5e-9, 0.3e-9, 0.2e-9, 0.1e-9])


def test_wen_tests_follow_moves_that_flip_the_write_flop():
    order = flipping([-2e-9, -1e-9], [1e-9, 2e-9], -20e-9, 3e-9)
    assert order == pytest.approx([-20e-9, -2e-9, -20e-9, -1e-9, 1e-9, 3e-9, 2e-9, 3e-9])


def test_padding_starts_no_access():
    sweep = small_sweep()
    sweep.frame(sweep.sections[0].count, sweep.sections[1].count + 6, sweep.sections[2].count)
    padded = [cycle.moves["cen"] for cycle in sweep.all_cycles if "cen" in cycle.moves][-6:]
    # CEN falls after each edge and rises before the next, so it is high at every padded edge.
    assert padded == pytest.approx([20e-9, -20e-9] * 3)


def test_committed_stimulus_is_current(tmp_path):
    committed = (ROOT / "benches" / "stimulus_pin_timing.inc").read_text()
    assert committed == stimulus.pin_include(PIN_SWEEPS[9], PIN_SWEEPS[10])


def pwl_times(text, slow):
    """Times of each pin's PWL in a pin timing stimulus, with the supply's pick made."""
    times = {}
    for line in text.splitlines():
        if not line.startswith("vpin_"):
            continue
        name = line.split()[0][len("vpin_"):]
        body = line[line.index("pwl(") + 4:line.rindex(")")]
        tokens = []
        while body:
            body = body.strip()
            if body.startswith("{"):
                end = body.index("}") + 1
                tokens.append(body[:end])
                body = body[end:]
            else:
                token, _, body = body.partition(" ")
                tokens.append(token)
        values = []
        for token in tokens[0::2]:
            if token.startswith("{"):
                values.append(eval(token[1:-1], {"slow": slow}))
            else:
                values.append(float(token.rstrip("n")) * 1e-9)
        times[name] = values
    return times


@pytest.mark.parametrize("slow, variant", [(1, 9), (0, 10)])
def test_stimulus_keeps_each_plan_to_the_picosecond(slow, variant):
    text = stimulus.pin_include(PIN_SWEEPS[9], PIN_SWEEPS[10])
    times = pwl_times(text, slow)
    for pin in stimulus.pin_stimulus(PIN_SWEEPS[variant]):
        planned = [time for time, _ in pin.points]
        assert len(times[pin.name]) == len(planned)
        assert max(abs(a - b) for a, b in zip(times[pin.name], planned)) < 0.5e-12


# STATED VALUES
def stated_rows():
    with open(ROOT / "signoff" / "vesta_retain.toml", "rb") as handle:
        return [row for row in tomllib.load(handle)["spec"] if row["figure"].startswith("pin_timing.")]


def test_test_supply_rows_state_one_value_within_the_whole_range():
    whole, test = {}, {}
    for row in stated_rows():
        chosen = test if "test_supply" in row["name"] else whole
        chosen.setdefault(row["figure"], set()).add(row["max"])
    assert len(whole) == 8 and len(test) == 8
    assert all(len(maxima) == 1 for maxima in list(whole.values()) + list(test.values()))
    assert all(max(test[figure]) <= max(whole[figure]) for figure in whole)


def test_self_test_constraints_carry_the_worst_test_supply_values():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    setup = float(re.search(r"^set macro_setup (\S+)$", sdc, re.M).group(1))
    hold = float(re.search(r"^set macro_hold (\S+)$", sdc, re.M).group(1))
    rows = [row for row in stated_rows() if "test_supply" in row["name"]]
    assert setup == max(row["max"] for row in rows if ".setup_" in row["figure"])
    assert hold == max(row["max"] for row in rows if ".hold_" in row["figure"])


def test_window_stimulus_holds_each_input_through_its_stated_window():
    window = stimulus.stated_window(ROOT / "signoff" / "vesta_retain.toml")
    sequence = SEQUENCES[11]
    pins = {pin.name: middles(pin.points) for pin in stimulus.window_stimulus(sequence, window)}
    for index in range(2, len(sequence.cycles)):
        edge = sequence.edge(index)
        for group, name in (("cen", "cen"), ("wen", "wen"), ("a", "a0"), ("d", "d0")):
            setup, hold = window[group]
            moves = [time - edge for time, _ in pins[name] if -10e-9 < time - edge < 10e-9]
            # No move inside the window, and the pin moves at its ends where its value changes.
            assert not any(-setup + 1e-13 < move < hold - 1e-13 for move in moves)
            assert all(abs(move + setup) < 1e-13 or abs(move - hold) < 1e-13 for move in moves)
    assert window["wen"] == pytest.approx((5.8e-9, 3.4e-9))


def test_cycle_flop_left_between_the_rails_is_a_bad_capture(tmp_path, monkeypatch, capsys, small):
    # The cycle flop hangs at half the supply where CEN moved 50 ps before its least setup would
    # need, so the setup of CEN moves out past that move; the run still gives every figure.
    Flops(small).run(tmp_path)
    status, clean = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    offset = round((-SETUP["cen"] - 50e-12) / 50e-12) * 50
    Flops(small, stuck={offset}).run(tmp_path)
    status, values = run_figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["setup_cen_ns"] == pytest.approx(clean["setup_cen_ns"] + 0.1, abs=2e-3)
