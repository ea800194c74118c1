"""Access sequences of the array benches and what each read must return."""

import dataclasses

WORDS = 32
BITS = 8
PERIOD_NS = 10.0
EDGE_NS = 0.1  # input and clock edges of the benches
SETUP_NS = 3.0  # inputs move this long before CLK rises, after the latches have opened
FIRST_EDGE_NS = 10.0  # CLK rises at FIRST_EDGE_NS + k * PERIOD_NS for cycle k


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str  # "reset", "idle", "write" or "read"
    word: int = 0
    data: int = 0

    @property
    def row(self):
        return self.word >> 1

    @property
    def column(self):
        return self.word & 1


def checkerboard(word):
    """A physical checkerboard: bit i of a word sits in column 2 i + A[0] of row A[4:1]."""
    return 0xFF if ((word >> 1) + (word & 1)) % 2 else 0x00


def distinct(word):
    """A different byte in every word; bit 0 is always the inverse of bit 3."""
    return ((word << 3) | (7 - (word & 7))) & 0xFF


def write_read(data):
    return [Cycle("write", word, data(word)) for word in range(WORDS)] + [Cycle("read", word, data(word)) for word in range(WORDS)]


def sequence(name):
    start = [Cycle("reset"), Cycle("idle")]
    if name == "checkerboard":
        return start + write_read(checkerboard) + write_read(lambda word: checkerboard(word) ^ 0xFF)
    if name == "short":  # for timing and debugging only
        words = [31, 0, 1, 2]
        return (start + [Cycle("write", word, checkerboard(word)) for word in words] + [Cycle("read", word, checkerboard(word)) for word in words]
                + [Cycle("write", word, checkerboard(word) ^ 0xFF) for word in words[:2]] + [Cycle("read", word, checkerboard(word) ^ 0xFF) for word in words[:2]])
    if name == "distinct":
        return start + write_read(distinct)
    raise ValueError(f"no sequence {name!r}")


def clock_edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def expected_q(cycles):
    """Q after each cycle: the last read's data, or None before the first read."""
    held, found = None, []
    for cycle in cycles:
        if cycle.kind == "read":
            held = cycle.data
        found.append(held)
    return found


def pwl(levels, times):
    """A PWL source that steps between 0 and 1 (times vdd) at the given times."""
    points, level = [(0.0, levels[0])], levels[0]
    for time, new in zip(times, levels):
        if new != level:
            points += [(time, level), (time + EDGE_NS, new)]
            level = new
    return "pwl(" + " ".join(f"{time:g}n {{{value}*vdd}}" for time, value in points) + ")"


def input_levels(cycles):
    """Level of every input in each cycle, the times at which they move, and the reset's own times."""
    times = [0.0] + [clock_edge_ns(index) - SETUP_NS for index in range(1, len(cycles))]
    levels = {"rst_n": [0 if cycle.kind == "reset" else 1 for cycle in cycles]}
    levels["en"] = [int(cycle.kind in ("write", "read")) for cycle in cycles]
    levels["we"] = [int(cycle.kind == "write") for cycle in cycles]
    for bit in range(5):
        levels[f"a{bit}"] = [(cycle.word >> bit) & 1 for cycle in cycles]
    for bit in range(BITS):
        levels[f"d{bit}"] = [(cycle.data >> bit) & 1 if cycle.kind == "write" else 0 for cycle in cycles]
    # reset is released half way through the reset cycle
    reset_times = list(times)
    reset_times[1] = clock_edge_ns(0) + PERIOD_NS / 2
    return levels, times, reset_times
