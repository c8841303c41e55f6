"""Access sequences of the whole-macro benches, shared by the stimulus writer and the scripts."""

ROWS = COLUMNS = 16
HALF = 0.5  # share of the supply at which edges are taken
STRESS_WAIT = 256 * 20e-9  # the self-test's wait at its fastest clock


def checker_word(row):
    """Checkerboard word of a row, bit c is column c, as spice/array.py preloads it."""
    return sum(((row + column) % 2) << column for column in range(COLUMNS))


def inverse_word(row):
    return checker_word(row) ^ 0xFFFF


class Sequence:
    def __init__(self, name, variant, period, first_edge, cycles, preload="checker", stress=None, periods=None,
                 input_delay=1e-9, disturb=True):
        self.name = name
        self.variant = variant  # written by the stimulus as v(variant), so a script knows what ran
        self.period = period
        self.first_edge = first_edge
        self.cycles = cycles  # ("idle",), ("write", row, word, disturb_row) or ("read", row, disturb_row)
        self.preload = preload
        self.stress = stress  # times at which STRESS rises and falls
        self.periods = periods  # one a cycle where the period changes, else period throughout
        self.input_delay = input_delay  # from the middle of the falling clock edge to the next inputs
        self.disturb = disturb  # address and data moved in the middle of the high phase
        if periods is not None and len(periods) != len(cycles):
            raise ValueError(f"{len(periods)} periods for {len(cycles)} cycles")

    def period_of(self, index):
        """Time from the edge of cycle index to the next; the last period runs on past the end."""
        if self.periods is None:
            return self.period
        return self.periods[min(index, len(self.periods) - 1)]

    def edge(self, index):
        if self.periods is None:
            return self.first_edge + index * self.period
        return self.first_edge + sum(self.periods[:index])

    @property
    def stop(self):
        return self.edge(len(self.cycles))

    def replay(self):
        """Reads as (cycle index, row, expected word), and the words stored at the end."""
        if self.preload == "checker":
            memory = [checker_word(row) for row in range(ROWS)]
        elif self.preload == "inverse":
            memory = [inverse_word(row) for row in range(ROWS)]
        else:
            raise ValueError(f"unknown preload {self.preload}")
        reads = []
        for index, cycle in enumerate(self.cycles):
            if cycle[0] == "write":
                memory[cycle[1]] = cycle[2]
            elif cycle[0] == "read":
                reads.append((index, cycle[1], memory[cycle[1]]))
        return reads, memory

    def expected_reads(self):
        return self.replay()[0]


# The pattern and cycle benches move their inputs with the falling clock edge, which shares its
# breakpoints and so saves the simulator a restart from short steps in every cycle.
PATTERN_INPUT_DELAY = -0.25e-9

# The stress, retention and standby benches judge the array rail and the stored data, which the
# input flops on VDD do not load, so their inputs move once a cycle, with the falling clock edge.
# The pattern, cycle and power benches keep the move in the high phase.
STEADY_INPUTS = {"input_delay": PATTERN_INPUT_DELAY, "disturb": False}


def writes_then_reads(rows, word, readback):
    # The address moves mid high phase to the row written just before, which the reads then check.
    cycles = []
    previous = rows[-1]
    for row in rows:
        cycles.append(("write", row, word(row), previous))
        previous = row
    for row in readback:
        cycles.append(("read", row, (row + 1) % ROWS))
    return cycles


def full():
    rows = list(range(ROWS))
    cycles = [("idle",), ("idle",)]
    cycles += writes_then_reads(rows, inverse_word, rows)
    cycles += writes_then_reads(rows, checker_word, rows)
    return Sequence("full", 1, 50e-9, 50e-9, cycles, input_delay=PATTERN_INPUT_DELAY)


def short():
    # Rows 0, 5, 10 and 15 toggle every address bit; their next rows are read to show no spill.
    # The reads are ordered so that nearly every one toggles every output.
    rows = [0, 5, 10, 15]
    cycles = [("idle",), ("idle",)]
    cycles += [("write", row, inverse_word(row), (row + 1) % ROWS) for row in rows]
    cycles += [("read", row, (row + 1) % ROWS) for row in [0, 5, 1, 6, 10, 15, 11]]
    cycles += [("write", row, checker_word(row), (row + 1) % ROWS) for row in rows]
    cycles += [("read", row, (row + 1) % ROWS) for row in [1, 0, 5, 6, 11, 10, 15]]
    return Sequence("short", 2, 50e-9, 50e-9, cycles, input_delay=PATTERN_INPUT_DELAY)


def retention():
    # The bench steps VDD down and back before the first edge.
    cycles = [("idle",)] + [("read", row, (row + 1) % ROWS) for row in range(ROWS)]
    return Sequence("retention", 3, 50e-9, 1.8e-6, cycles, **STEADY_INPUTS)


def stress():
    # STRESS rises with the clock stopped and the self-test's wait passes. Rows 3 and 12 then take their
    # inverse words and their own back, so all 16 cells of a row flip in each write, as in March C-.
    # STRESS falls in the first idle cycle, and two untouched rows are read in normal mode.
    cycles = []
    for word in (inverse_word, checker_word):
        cycles += [("write", 3, word(3), 4), ("write", 12, word(12), 13), ("read", 3, 4), ("read", 12, 13)]
    cycles += [("idle",), ("idle",), ("read", 7, 8), ("read", 8, 9)]
    return Sequence("stress", 4, 50e-9, 5.25e-6, cycles, stress=(50e-9, 5.675e-6), **STEADY_INPUTS)


def power():
    cycles = [("idle",)]
    for row in range(4):
        cycles += [("write", row, inverse_word(row), row), ("read", row, row)]
    return Sequence("power", 5, 100e-9, 100e-9, cycles)


def standby():
    cycles = [("write", 2, inverse_word(2), 2), ("read", 2, 2), ("idle",)]
    return Sequence("standby", 6, 50e-9, 50e-9, cycles, **STEADY_INPUTS)


def model():
    # Rows 6 and 7 hold inverse words, so the second read turns every output.
    cycles = [("idle",), ("read", 6, 6), ("read", 7, 7)]
    return Sequence("model", 7, 50e-9, 50e-9, cycles)


# LEAST CYCLE
# Each period gets one write and the read of that word, and the periods fall, so a failure at a
# short period comes after every longer one has run. The rows pair with their complements so that
# the address turns over most of its bits, and each written word is the inverse of the preload, so
# a lost write reads back wrong in every bit. Row parity alternates, so every read turns every output.
# The list stops at 24 ns, well under the least cycle of every corner so far (32 ns at ss 1.0 V 0 C).
CYCLE_PERIODS = [50e-9, 46e-9, 44e-9, 42e-9, 40e-9, 38e-9, 36e-9, 34e-9,
                 32e-9, 30e-9, 28e-9, 26e-9, 24e-9]
CYCLE_ROWS = [0, 15, 2, 13, 4, 11, 6, 9, 8, 7, 10, 5, 12]


def cycle():
    cycles = [("idle",), ("idle",)]
    periods = [50e-9, 50e-9]
    for number, (row, period) in enumerate(zip(CYCLE_ROWS, CYCLE_PERIODS)):
        following = CYCLE_ROWS[(number + 1) % len(CYCLE_ROWS)]
        cycles += [("write", row, inverse_word(row), following), ("read", row, following)]
        periods += [period, period]
    return Sequence("cycle", 8, 50e-9, 50e-9, cycles, periods=periods, input_delay=PATTERN_INPUT_DELAY)


# SOLID WORDS
# A word of zeros makes every BL fall together, and one of ones every BLB, so the floating line of
# each column sits beside the falling line of the next. The checkerboard never reads that case.
SOLID_ROWS = (5, 10)


def solid():
    zeros, ones = SOLID_ROWS
    cycles = [("idle",), ("idle",), ("write", zeros, 0x0000, ones), ("write", ones, 0xFFFF, zeros),
              ("read", zeros, ones), ("read", ones, zeros)]
    return Sequence("solid", 9, 50e-9, 50e-9, cycles, input_delay=PATTERN_INPUT_DELAY)


SEQUENCES = {sequence.variant: sequence
             for sequence in (full(), short(), retention(), stress(), power(), standby(), model(), cycle(), solid())}
