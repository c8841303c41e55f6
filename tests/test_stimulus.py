import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import stimulus  # noqa: E402
from sequence import CYCLES, SEQUENCES, checker_word  # noqa: E402


def pins(variant):
    return {pin.name: pin.points for pin in stimulus.stimulus(SEQUENCES[variant])}


def rises(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level and not before]


def ramp_starts(points):
    return {round(time * 1e12) for time, _ in points[1::2]}


@pytest.mark.parametrize("variant", [2, 8])
def test_clock_rises_on_each_edge(variant):
    sequence = SEQUENCES[variant]
    edges = [sequence.edge(index) for index in range(len(sequence.cycles))]
    assert rises(pins(variant)["clk"]) == pytest.approx([edge + stimulus.EDGE / 2 for edge in edges])


@pytest.mark.parametrize("variant", [2, 8])
def test_pattern_inputs_move_with_the_falling_clock(variant):
    # Every input ramp starts with a clock ramp or at the quarter period of a high phase.
    sequence = SEQUENCES[variant]
    points = pins(variant)
    clock = ramp_starts(points["clk"])
    quarters = {round((sequence.edge(index) + sequence.period_of(index) / 4) * 1e12)
                for index in range(len(sequence.cycles))}
    for name in ("cen", "wen", "a0", "d3"):
        assert ramp_starts(points[name]) <= clock | quarters


def test_other_benches_keep_inputs_a_nanosecond_after_the_fall():
    sequence = SEQUENCES[5]
    points = pins(5)
    fall = sequence.edge(0) + sequence.period / 2
    assert round((fall + 1e-9) * 1e12) in ramp_starts(points["cen"])


def test_cycle_periods_shorten_in_the_stimulus():
    clock = pins(8)["clk"]
    high = [fall[0] - rise[0] for rise, fall in zip(clock[1::4], clock[3::4])]
    sequence = SEQUENCES[8]
    assert high[2] == pytest.approx(sequence.period_of(2) / 2)
    assert high[-1] == pytest.approx(sequence.period_of(len(sequence.cycles) - 1) / 2)
    assert high[-1] < high[2]


# CYCLE PLANS BY SUPPLY
TERNARY = re.compile(r"(vdd < [\d.]+) \? (\([^?:]*\)|[\d.]+) : (\([^?:]*\)|[\d.]+)")


def evaluate(expression, values):
    """An ngspice brace expression of the stimulus, ternaries and sums, in Python."""
    while TERNARY.search(expression):
        expression = TERNARY.sub(r"(\2 if \1 else \3)", expression)
    return eval(expression, {}, dict(values))


def plan_weights(text, supply):
    weights = {}
    for line in text.splitlines():
        match = re.match(r"\.param (plan\d)=\{(.*)\}$", line)
        if match:
            weights[match.group(1)] = evaluate(match.group(2), {"vdd": supply})
    return weights


def cycle_times(text, weights):
    """Times of each pin's PWL in the cycle stimulus, with the supply's pick made."""
    times = {}
    for line in text.splitlines():
        if not line.startswith("vpin_"):
            continue
        body = line[line.index("pwl(") + 4:line.rindex(")")]
        tokens = re.findall(r"\{[^}]*\}|\S+", body)
        times[line.split()[0][len("vpin_"):]] = [
            evaluate(token[1:-1], weights) if token.startswith("{") else float(token.rstrip("n")) * 1e-9
            for token in tokens[0::2]]
    return times


@pytest.mark.parametrize("supply, variant", [(1.8, 8), (1.0, 8), (0.98, 8), (0.96, 12), (0.95, 12), (0.93, 12),
                                             (0.92, 13), (0.9, 13), (0.85, 13)])
def test_cycle_plan_picked_by_supply(supply, variant):
    text = stimulus.cycle_include(list(CYCLES.values()))
    weights = plan_weights(text, supply)
    assert sorted(weights.values()) == [0, 0, 1]
    chosen = list(CYCLES)[[number for number, name in enumerate(sorted(weights)) if weights[name]][0]]
    assert chosen == variant
    variant_line = next(line for line in text.splitlines() if line.startswith("vvariant"))
    assert evaluate(variant_line.split(None, 3)[3][1:-1], weights) == variant


@pytest.mark.parametrize("supply, variant", [(1.0, 8), (0.95, 12), (0.9, 13)])
def test_cycle_stimulus_keeps_each_plan_to_the_picosecond(supply, variant):
    text = stimulus.cycle_include(list(CYCLES.values()))
    times = cycle_times(text, plan_weights(text, supply))
    for pin in stimulus.stimulus(CYCLES[variant]):
        planned = [time for time, _ in pin.points]
        assert len(times[pin.name]) == len(planned)
        assert max(abs(a - b) for a, b in zip(times[pin.name], planned)) < 0.5e-12


def test_committed_cycle_stimulus_is_current():
    committed = (Path(__file__).resolve().parent.parent / "benches" / "stimulus_cycle.inc").read_text()
    assert committed == stimulus.cycle_include(list(CYCLES.values()))


# POWER SEQUENCE
POWER_WINDOW = (150e-9, 950e-9)  # the supply window of the power bench in signoff/vesta_retain.toml


def power_cycles():
    sequence = SEQUENCES[5]
    start, stop = POWER_WINDOW
    return sequence, [cycle for index, cycle in enumerate(sequence.cycles) if start < sequence.edge(index) < stop]


def test_power_alternates_writes_and_reads_at_10_mhz():
    sequence, cycles = power_cycles()
    assert sequence.period == pytest.approx(100e-9)
    assert [cycle[0] for cycle in cycles] == ["write", "read"] * 4


def test_power_moves_every_address_bit_in_its_window():
    start, stop = POWER_WINDOW
    points = pins(5)
    for bit in range(4):
        moves = [time for time, _ in points[f"a{bit}"][1::2] if start < time < stop]
        assert moves, f"a{bit} never moves"


def test_power_writes_flip_every_bit_and_every_cell():
    sequence, cycles = power_cycles()
    writes = [cycle for cycle in cycles if cycle[0] == "write"]
    words = [cycle[2] for cycle in writes]
    assert all(later == earlier ^ 0xFFFF for earlier, later in zip(words, words[1:]))
    memory = [checker_word(row) for row in range(16)]
    for cycle in writes:
        assert cycle[2] == memory[cycle[1]] ^ 0xFFFF
        memory[cycle[1]] = cycle[2]


def test_power_reads_turn_every_output():
    sequence, _ = power_cycles()
    words = [word for _, _, word in sequence.expected_reads()]
    assert len(words) == 4
    assert all(later == earlier ^ 0xFFFF for earlier, later in zip(words, words[1:]))
