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


# POWER
# Writes and reads alternate, and the address turns over three of its four bits a cycle on
# average, so every address bit moves. Each written row has the other parity from the last one,
# so each write word is the inverse of the one before and flips every cell of its row. Each read
# row has the other parity from the last read, so every read turns every output.
POWER_ROWS = [(0, 15), (5, 10), (6, 9), (3, 12)]  # (written row, read row) a pair of cycles


def power():
    cycles = [("idle",)]
    for written, read in POWER_ROWS:
        cycles += [("write", written, inverse_word(written), written), ("read", read, read)]
    return Sequence("power", 5, 100e-9, 100e-9, cycles)


def standby():
    cycles = [("write", 2, inverse_word(2), 2), ("read", 2, 2), ("idle",)]
    return Sequence("standby", 6, 50e-9, 50e-9, cycles, **STEADY_INPUTS)


def model():
    # Rows 6 and 7 hold inverse words, so the second read turns every output.
    cycles = [("idle",), ("read", 6, 6), ("read", 7, 7)]
    return Sequence("model", 7, 50e-9, 50e-9, cycles)


# LEAST CYCLE AND OVERRUN
# Each period gets one write and the read of that word, and the periods fall, so a failure at a
# short period comes after every longer one has run. The rows pair with their complements so that
# the address turns over most of its bits, and each written word is the inverse of the preload, so
# a lost write reads back wrong in every bit. Row parity alternates, so every read turns every output.
# Each supply has its own list, which reaches a few steps below the least cycle stated there.
CYCLE_ROWS = [0, 15, 2, 13, 4, 11, 6, 9, 8, 7, 10, 5, 12]
# After the list, an overrun segment at a period under the least cycle writes all sixteen rows, each
# with the inverse of what it holds, and reads each row between the writes. Edges come while cycles
# still run, and the cells at the end must hold the preload with every accepted write and no other.
OVERRUN_ROWS = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
# The overrun period puts the next edge early in a write's WWLEN pulse, where an input flop that took
# the edge would move the write to another row for long enough to flip its cells. Flops without the
# clock gate changed 160 cells at 12 ns and none at 20 ns at sf 1.0 V 0 C, moving the write too late.
# supply, variant, falling periods, overrun period
CYCLE_PLANS = [
    (1.0, 8, [50, 36, 32, 30, 28, 26, 24], 12),
    (0.95, 12, [70, 55, 50, 45, 38, 36, 34], 25),
    (0.9, 13, [100, 80, 65, 55, 48, 46, 44], 30),
]
CYCLE_SUPPLIES = [supply for supply, _, _, _ in CYCLE_PLANS]
ACCESS_PERIOD = 50e-9  # the reads at this period, or at the longest where a list lacks it, give the access


class CycleSequence(Sequence):
    def __init__(self, supply, variant, periods, overrun, cycles, overrun_start):
        super().__init__(f"cycle_{round(supply * 100)}", variant, periods[0], periods[0], cycles, periods=periods,
                         input_delay=PATTERN_INPUT_DELAY)
        self.supply = supply
        self.overrun = overrun
        self.overrun_start = overrun_start  # index of the first cycle of the overrun segment
        self.overrun_end = overrun_start + 2 * ROWS  # index of the first idle cycle after it

    def access_period(self):
        listed = {self.period_of(index) for index in range(2, self.overrun_start)}
        return ACCESS_PERIOD if any(abs(period - ACCESS_PERIOD) < 1e-12 for period in listed) else max(listed)


def cycle(supply, variant, falling, overrun):
    falling = [period * 1e-9 for period in falling]
    overrun = overrun * 1e-9
    cycles = [("idle",), ("idle",)]
    periods = [falling[0], falling[0]]
    memory = [checker_word(row) for row in range(ROWS)]
    for number, (row, period) in enumerate(zip(CYCLE_ROWS, falling)):
        following = CYCLE_ROWS[(number + 1) % len(CYCLE_ROWS)]
        cycles += [("write", row, inverse_word(row), following), ("read", row, following)]
        periods += [period, period]
        memory[row] = inverse_word(row)
    start = len(cycles)
    for number, row in enumerate(OVERRUN_ROWS):
        other = OVERRUN_ROWS[(number + ROWS // 2) % ROWS]
        cycles += [("write", row, memory[row] ^ 0xFFFF, other), ("read", other, row)]
        periods += [overrun, overrun]
    # Two idle cycles, each as long as the longest period, let the last access end before the cells are read.
    cycles += [("idle",), ("idle",)]
    periods += [falling[0], falling[0]]
    return CycleSequence(supply, variant, periods, overrun, cycles, start)


CYCLES = {variant: cycle(supply, variant, falling, overrun) for supply, variant, falling, overrun in CYCLE_PLANS}


# SOLID WORDS
# A word of zeros makes every BL fall together, and one of ones every BLB, so the floating line of
# each column sits beside the falling line of the next. The checkerboard never reads that case.
SOLID_ROWS = (5, 10)


def solid():
    zeros, ones = SOLID_ROWS
    cycles = [("idle",), ("idle",), ("write", zeros, 0x0000, ones), ("write", ones, 0xFFFF, zeros),
              ("read", zeros, ones), ("read", ones, zeros)]
    return Sequence("solid", 9, 50e-9, 50e-9, cycles, input_delay=PATTERN_INPUT_DELAY)

# PIN WINDOW
# The short pattern's cycles with every input at its cycle's value only from its stated setup
# before the edge to its stated hold after it (scripts/stimulus.py), for one run outside CI.
def window():
    base = short()
    return Sequence("window", 11, base.period, base.first_edge, base.cycles)


SEQUENCES = {sequence.variant: sequence
             for sequence in (full(), short(), retention(), stress(), power(), standby(), model(),
                              *CYCLES.values(), solid(), window())}


# PIN TIMING
# Each moving input crosses half the supply at an offset from the rising clock edge, taken
# between the two pins' crossings, negative before the edge. An input flop takes an edge only with
# the cycle flop, so every cycle that tests D, WEN or A is an access. The data section writes every
# cycle and moves D. The enable section follows at 80 ns cycles and moves CEN alone, once a cycle,
# with its own offsets for its falls and its rises, and WEN high, so a cycle that CEN starts is a
# read. The control section then moves WEN and A with CEN low, so every cycle is a read or a write.
# Bus bits move in pairs in opposite directions, so that each offset has both. Every list climbs to
# its split, so that the setup shortens a step a cycle, and then falls from its latest offset to the
# split, so that the hold shortens a step a cycle. Steps are fine only where some point's least
# setup or hold lies, and the script checks that the step at each figure was fine. Inputs that a
# section does not move change with the falling clock edge.
PIN_STEP = 50e-12
PIN_GROUPS = {"cen": ["cen"], "wen": ["wen"], "a": [f"a{bit}" for bit in range(4)],
              "d": [f"d{bit}" for bit in range(COLUMNS)]}
PIN_START = 50e-9  # first edge
PIN_REFERENCE = -0.25  # share of a period before the edge of the reference and padding moves
PIN_PARTNERS = (-20e-9, 1e-9)  # WEN moves that set the write flop before each WEN test
# A flop near its setup can delay an access by 25 ns at sf 1.0 V, and the next edge must find it
# ended, hence the long cycle of the enable and control sections. The data section writes every
# cycle, so its period stays above the least cycle at 1.0 V.
PIN_PERIODS = (40e-9, 80e-9)  # data section, enable and control sections


def span(low, high, step=PIN_STEP):
    """Offsets from low to high at step, both ends included."""
    count = round((high - low) / step)
    return [low + number * step for number in range(count + 1)]


def sweep_order(offsets, split):
    """Offsets below split climbing, then the rest falling, each offset once."""
    offsets = sorted({round(offset * 1e13) / 1e13 for offset in offsets})
    return [offset for offset in offsets if offset < split] + \
           [offset for offset in reversed(offsets) if offset >= split]


def alternating(first, second):
    """One offset a cycle, first and second in turn, the shorter list padded at its end."""
    length = max(len(first), len(second))
    first = first + [first[-1]] * (length - len(first))
    second = second + [second[-1]] * (length - len(second))
    return [offset for pair in zip(first, second) for offset in pair]


def flipping(falls, rises, before, after):
    """WEN: each fall tested after a rise long before the edge, each rise tested after a fall long
    after it, so that the write flop always changes state and its delay can be judged."""
    return [offset for fall in falls for offset in (before, fall)] + \
           [offset for rise in rises for offset in (rise, after)]


def paired(offsets, pins, reference):
    """Offsets of each pin a cycle, two pins at each offset, after two cycles in which every pin
    moves at reference, and the last cycle filled with its last offset."""
    pairs = pins // 2
    offsets = offsets + [offsets[-1]] * (-len(offsets) % pairs)
    return [[reference] * pins] * 2 + [[offset for offset in offsets[start:start + pairs] for _ in range(2)]
                                       for start in range(0, len(offsets), pairs)]


def data_word(number):
    """Parked data of the control section, distinct from each of the seven words before it."""
    return sum((((number % 8) >> (bit % 3)) & 1) << bit for bit in range(COLUMNS))


class PinSection:
    def __init__(self, period, offsets):
        """offsets: for each group, one entry a cycle, an offset or for a bus a list of one a pin."""
        self.period = period
        self.offsets = offsets
        self.count = max(len(values) for values in offsets.values())

    def pad(self, count):
        """Cycles up to count, in which every group moves long before the edge, except that CEN
        falls long after it, so that padding starts no access, and WEN moves in step with it."""
        reference = PIN_REFERENCE * self.period
        for group, values in self.offsets.items():
            if isinstance(values[0], list):
                fillers = [[reference] * len(values[0])]
            else:
                fillers = {"cen": [-reference, reference],
                           "wen": [reference, -reference]}.get(group, [reference])
            for number in range(count - len(values)):
                values.append(fillers[number % len(fillers)])
        self.count = count

    def moves(self, number):
        """Offset of each pin that moves in the section's cycle number."""
        moves = {}
        for group, values in self.offsets.items():
            value = values[number]
            pins = PIN_GROUPS[group]
            spread = value if isinstance(value, list) else [value] * len(pins)
            if len(spread) != len(pins):
                raise ValueError(f"{group} has {len(spread)} offsets in a cycle for {len(pins)} pins")
            moves.update(zip(pins, spread))
        return moves


class PinCycle:
    def __init__(self, edge, period, section, moves):
        self.edge = edge
        self.period = period
        self.section = section
        self.moves = moves  # pin: offset


class PinSweep:
    def __init__(self, name, variant, data, control, first_edge=PIN_START, idle=2):
        """data: offsets of D; control: offsets of CEN falls, CEN rises, WEN falls before the edge,
        WEN rises after it and A."""
        self.name = name
        self.variant = variant  # written by the stimulus as v(variant), so the script knows what ran
        cen_falls, cen_rises, wen_falls, wen_rises, address = control
        data_period, control_period = PIN_PERIODS
        self.sections = [
            PinSection(data_period, {"d": paired(data, COLUMNS, PIN_REFERENCE * data_period)}),
            PinSection(control_period, {"cen": alternating(cen_falls, cen_rises)}),
            PinSection(control_period, {"wen": flipping(wen_falls, wen_rises, *PIN_PARTNERS),
                                        "a": paired(address, 4, PIN_REFERENCE * control_period)})]
        self.first_edge = first_edge
        self.idle = idle  # cycles at the first section's period before it starts
        self.own = self.sections[-1].count  # control cycles of this plan, before padding
        self.frame(*[section.count for section in self.sections])

    def frame(self, *counts):
        """Lays out the cycles, padded to these counts; cycles past the own ones come after stop."""
        for section, count in zip(self.sections, counts):
            section.pad(count + count % 2 if section is self.sections[-1] else count)
        self.all_cycles = []
        edge = self.first_edge + self.idle * self.sections[0].period
        for index, section in enumerate(self.sections):
            # A later section starts with a cycle of its own period in which nothing moves, so
            # that its first moves come after the levels it starts from.
            if index:
                self.all_cycles.append(PinCycle(edge, section.period, index, {}))
                edge += section.period
            for number in range(section.count):
                self.all_cycles.append(PinCycle(edge, section.period, index, section.moves(number)))
                edge += section.period
        self.cycles = self.all_cycles[:len(self.all_cycles) - self.sections[-1].count + self.own]
        self.stop = self.cycles[-1].edge + self.cycles[-1].period

    def edges(self):
        """Every rising edge up to stop, the idle ones first."""
        period = self.sections[0].period
        return [self.first_edge + number * period for number in range(self.idle)] + \
               [cycle.edge for cycle in self.cycles]


def _ns(values):
    return [value * 1e-9 for value in values]


# PLANS
# The low-supply plan serves ss and sf at 1.0 V 0 C, the test-supply plan ss at 1.6 V 0 C and ff
# at 1.8 V 70 C. Both lie in one frame of cycles, so one stimulus carries both and the supply picks
# its times; the shorter plan's last cycles fall after its stop and are never run.
PIN_LOW_SUPPLY = 1.3  # below it the low-supply plan runs


# Each fine window reaches about 0.15 ns either side of the least setup or hold that this bench
# measured at its points when the windows were set. At 1.0 V the CEN falls of sf lie about 0.5 ns
# before those of ss, and its WEN falls about 0.8 ns before.
def _low_supply():
    data = sweep_order(_ns([-4, -3, -2, -1, 0, 0.5, 3.0, 3.5]) + span(0.8e-9, 2.5e-9), 1.9e-9)
    cen_falls = sweep_order(_ns([-20, -6, -2.5, -1.0, 1.0]) + span(-4.55e-9, -4.2e-9) + span(-4.1e-9, -3.5e-9),
                            -2e-9)
    cen_rises = sweep_order(_ns([-20, -6, -3.5, -2.8, -1.0, 0.4, 1.0]) + span(-2.35e-9, -1.55e-9), -1.5e-9)
    wen_falls = sweep_order(_ns([-20, -7]) + span(-5.1e-9, -4.35e-9) + span(-4.05e-9, -3.65e-9), 0.0)
    wen_rises = sweep_order(_ns([4.0, 1.0]) + span(-0.9e-9, -0.05e-9), 0.0)
    address = sweep_order(_ns([-20, -5, -3, -1.0, -0.7, 0.6, 1.0]) + span(-1.95e-9, -1.5e-9)
                          + span(-0.35e-9, 0.05e-9), -0.6e-9)
    return data, (cen_falls, cen_rises, wen_falls, wen_rises, address)


def _test_supply():
    data = sweep_order(_ns([-4, -3, -2, -1, 1.0, 1.5]) + span(-0.1e-9, 0.4e-9), 0.15e-9)
    cen_falls = sweep_order(_ns([-20, -3, -1.5, -1.0, 0.3, 1.0]) + span(-0.7e-9, -0.1e-9), 0.0)
    cen_rises = sweep_order(_ns([-20, -3, -1.5, -1.0, 0.4, 1.0]) + span(-0.5e-9, 0.0), -0.5e-9)
    wen_falls = sweep_order(_ns([-20, -3, -1.5]) + span(-0.7e-9, -0.15e-9), 0.0)
    wen_rises = sweep_order(_ns([1.5, 1.0]) + span(-0.4e-9, 0.1e-9), -0.2e-9)
    address = sweep_order(_ns([-20, -3, -1.5, -0.8, 0.5, 1.0]) + span(-0.45e-9, 0.2e-9), -0.15e-9)
    return data, (cen_falls, cen_rises, wen_falls, wen_rises, address)


def pin_plans():
    """Both plans laid out in one frame."""
    plans = [PinSweep("low", 9, *_low_supply()), PinSweep("test", 10, *_test_supply())]
    counts = [max(plan.sections[index].count for plan in plans) for index in range(3)]
    for plan in plans:
        plan.frame(*counts)
    return {plan.variant: plan for plan in plans}


PIN_SWEEPS = pin_plans()
