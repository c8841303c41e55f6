import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import stimulus  # noqa: E402
from sequence import SEQUENCES  # noqa: E402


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
