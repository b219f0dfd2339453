"""Search and write programs of the benches, and the stimulus they need.

Cycle k starts at the rising clock edge t(k) = FIRST_EDGE + k * PERIOD. The user side
presents `search` or `write` during the cycle before the one that runs it, and moves
`key` and `wsel` at the rising edge that starts it. A write runs for two cycles. A
boundary operation moves the bench's `boundary` level at the edge that starts its own
idle cycle, so the code settles a whole cycle before the next request.
Running `python3 benches/program.py` rewrites the generated stimulus files.
"""

import random
import sys
from pathlib import Path

PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
PRESENT_DELAY = 0.5e-9
RESET_RELEASE = 5e-9
WORDS = 16
BITS = 16
STOP_CYCLES = 125

# calibration takes 16 searches at most, the last decided at the edge of cycle 19
PROGRAM_START = 22


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def expand(operations, start=PROGRAM_START):
    """Place each operation in the cycle that runs it."""
    placed = []
    cycle = start
    boundary = 0
    for operation in operations:
        kind = operation[0]
        if kind == "search":
            placed.append({"kind": "search", "cycle": cycle, "key": operation[1], "label": operation[2],
                           "boundary": boundary})
            cycle += 1
        elif kind == "boundary":
            boundary = operation[1]
            placed.append({"kind": "boundary", "cycle": cycle, "level": boundary})
            cycle += 1
        elif kind == "write":
            placed.append({"kind": "write", "cycle": cycle, "word": operation[1], "data": operation[2]})
            cycle += 2
        elif kind == "stop":
            placed.append({"kind": "stop", "cycle": cycle, "cycles": operation[1]})
            cycle += operation[1]
        else:
            raise ValueError(f"unknown operation {kind!r}")
    return placed, cycle


def stopped_cycles(placed):
    stopped = set()
    for item in placed:
        if item["kind"] == "stop":
            stopped.update(range(item["cycle"], item["cycle"] + item["cycles"]))
    return stopped


def expected_flags(placed, stored):
    """Stored words and the flags each search must give, in program order."""
    stored = dict(stored)
    for item in placed:
        if item["kind"] == "write":
            stored[item["word"]] = item["data"]
        elif item["kind"] == "search":
            item["expect"] = {word: int(stored.get(word) == item["key"]) for word in range(WORDS)}
            item["stored"] = dict(stored)
    return stored


def levels(changes, start_value, vdd="{vdd}", ramp=None):
    """PWL points of a logic level that takes each value at each time, with EDGE ramps.

    A supply ramp (start, end, before, after) makes the high level `before` up to its start and `after`
    from its end, and a level held high through it follows the supply."""
    # a release and a new assertion at the same instant leave the later one
    merged = {}
    for time, new in sorted(changes, key=lambda change: change[0]):
        merged[time] = new
    points = [(0.0, start_value)]
    value = start_value
    for time, new in sorted(merged.items()):
        if new == value:
            continue
        points.append((time, value))
        points.append((time + EDGE, new))
        value = new
    if ramp is None:
        return [f"{time * 1e9:.4f}n {vdd if level else 0}" for time, level in points]

    start, end, before, after = ramp
    if any(start <= time <= end for time, _ in points[1:]):
        raise ValueError("a level moves during the supply ramp")
    held = [level for time, level in points if time < start][-1]
    points = sorted(points + [(start, held), (end, held)])
    return [f"{time * 1e9:.4f}n {(before if time <= start else after) if level else 0}" for time, level in points]


def pwl_source(name, node, points):
    lines = [f"v{name} {node} 0 pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def stimulus(placed, end_cycle, ramp=None):
    """User-side sources: clock, reset, search, write, key and wsel, and the boundary level where the program moves it."""
    stopped = stopped_cycles(placed)
    clock = [(0.0, 0)]
    for cycle in range(end_cycle + 1):
        if cycle in stopped:
            continue
        clock.append((edge_time(cycle), 1))
        clock.append((edge_time(cycle) + PERIOD / 2, 0))
    search, write, wsel = [], [], {word: [] for word in range(WORDS)}
    key = {bit: [] for bit in range(BITS)}
    boundary = []
    for item in placed:
        if item["kind"] == "boundary":
            boundary.append((edge_time(item["cycle"]), item["level"]))
        if item["kind"] in ("stop", "boundary"):
            continue
        start = edge_time(item["cycle"])
        present = edge_time(item["cycle"] - 1) + PRESENT_DELAY
        request = search if item["kind"] == "search" else write
        request.append((present, 1))
        request.append((start + PRESENT_DELAY, 0))
        value = item["key"] if item["kind"] == "search" else item["data"]
        for bit in range(BITS):
            key[bit].append((start, (value >> bit) & 1))
        if item["kind"] == "write":
            wsel[item["word"]].append((start, 1))
            wsel[item["word"]].append((edge_time(item["cycle"] + 2), 0))
    lines = [pwl_source("clk", "clk", levels(clock, 0, ramp=ramp))]
    lines.append(pwl_source("rst_n", "rst_n", levels([(RESET_RELEASE, 1)], 0, ramp=ramp)))
    lines.append(pwl_source("search", "search", levels(search, 0, ramp=ramp)))
    lines.append(pwl_source("write", "write", levels(write, 0, ramp=ramp)))
    for bit in range(BITS):
        lines.append(pwl_source(f"key{bit}", f"key_in{bit}", levels(key[bit], 0, ramp=ramp)))
    for word in range(WORDS):
        lines.append(pwl_source(f"wsel{word}", f"wsel_in{word}", levels(wsel[word], 0, ramp=ramp)))
    if boundary:
        lines.append(pwl_source("boundary", "boundary", levels(boundary, 0, ramp=ramp)))
    return "\n".join(lines) + "\n"


# boundary: both bit-15 misses after a hit at code R + 1, after every other search of a program

def boundary_operations(stored):
    """Word 15 holds `stored`, and the write between the two pairs flips its bit 15."""
    flipped = stored ^ 0x8000
    return [
        ("boundary", 1),
        ("search", stored, "boundary_hit"),
        ("search", stored ^ 0x8000, "boundary_miss_after_hit"),
        ("write", 15, flipped),
        ("search", flipped, "boundary_hit_flipped"),
        ("search", flipped ^ 0x8000, "boundary_miss_other_after_hit"),
    ]


# lookup: word 15 and the bit-15 column

LOOKUP_WORD = 0xB5A3


def lookup_operations():
    word = LOOKUP_WORD
    flipped = word ^ 0x8000
    operations = [("write", 15, word)]
    for row in range(15):
        operations.append(("write", row, (0x8000 if row % 2 == 0 else 0) | (0x1111 * (row % 4))))
    operations += [
        ("search", word, "hit"),
        ("search", word ^ 0x0001, "miss_bit0"),
        ("search", word ^ 0x0002, "miss_bit1"),
        ("search", word ^ 0x0004, "miss_bit2"),
        ("search", word ^ 0x0007, "miss_energizer"),
        ("search", word, "hit_after_energizer_miss"),
        ("search", word ^ 0x8000, "miss_bit15_after_hit"),
        ("write", 15, flipped),
        ("search", flipped, "hit_flipped"),
        ("search", flipped ^ 0x8000, "miss_bit15_other_after_hit"),
        ("search", (~flipped) & 0xFFFF, "miss_total"),
        ("stop", STOP_CYCLES),
        ("search", flipped ^ 0x8000, "miss_bit15_after_stop"),
        ("search", flipped, "hit_second"),
    ]
    return operations + boundary_operations(flipped)


def lookup_program():
    placed, end = expand(lookup_operations())
    final = expected_flags(placed, {})
    return placed, end, final


# mismatch: word 15 preset, recalibrate, single misses

def mismatch_operations():
    word = LOOKUP_WORD
    return [
        ("search", word, "hit"),
        ("search", word ^ 0x8000, "miss_bit15_after_hit"),
        ("search", word ^ 0x0001, "miss_bit0"),
        ("search", word ^ 0x0002, "miss_bit1"),
        ("search", word ^ 0x0004, "miss_bit2"),
        ("search", word, "hit_again"),
        ("search", word ^ 0x8000, "miss_bit15_again"),
    ] + boundary_operations(word)


def mismatch_program():
    placed, end = expand(mismatch_operations())
    final = expected_flags(placed, {15: LOOKUP_WORD})
    return placed, end, final


# full array: twelve words preset, four written, hits and random searches

ARRAY_SEED = 20261221
RANDOM_SEARCHES = 16


def array_contents():
    generator = random.Random(ARRAY_SEED)
    preset = {word: generator.randrange(1 << BITS) for word in range(12)}
    written = {word: generator.randrange(1 << BITS) for word in range(12, 16)}
    return preset, written, generator


def array_operations():
    preset, written, generator = array_contents()
    operations = [("write", word, data) for word, data in written.items()]
    for word in (3, 13, 15):
        value = preset.get(word, written.get(word))
        operations.append(("search", value, f"hit_word{word}"))
    for index in range(RANDOM_SEARCHES):
        operations.append(("search", generator.randrange(1 << BITS), f"random{index}"))
    return operations


def array_program():
    preset, _, _ = array_contents()
    placed, end = expand(array_operations())
    final = expected_flags(placed, preset)
    return placed, end, final


# standby: a few searches, then the clock stops with data held

STANDBY_STOP_CYCLES = 40


def standby_operations():
    preset, _, _ = array_contents()
    return [
        ("search", preset[5], "hit_word5"),
        ("search", preset[5] ^ 0x8000, "miss_bit15"),
        ("search", 0x1234, "random"),
        ("stop", STANDBY_STOP_CYCLES),
    ]


def standby_program():
    preset, _, _ = array_contents()
    placed, end = expand(standby_operations())
    final = expected_flags(placed, preset)
    return placed, end, final


# drift: word 15 preset, calibrated at one supply, searched at the other after a clock stop

DRIFT_STOP_CYCLES = 8
RAMP_DELAY = 8e-9
RAMP_TIME = 32e-9


def drift_operations():
    word = LOOKUP_WORD
    flipped = word ^ 0x8000
    return [
        ("stop", DRIFT_STOP_CYCLES),
        ("search", word ^ 0x0007, "miss_energizer"),
        ("search", word, "hit_after_energizer_miss"),
        ("search", word ^ 0x8000, "miss_bit15_after_hit"),
        ("write", 15, flipped),
        ("search", flipped, "hit_flipped"),
        ("search", flipped ^ 0x8000, "miss_bit15_other_after_hit"),
    ]


def drift_program():
    placed, end = expand(drift_operations())
    final = expected_flags(placed, {15: LOOKUP_WORD})
    return placed, end, final


def drift_ramp(placed):
    """The supply ramp inside the clock stop, from the calibration level to the search level."""
    stop = next(item for item in placed if item["kind"] == "stop")
    start = edge_time(stop["cycle"]) + RAMP_DELAY
    end = start + RAMP_TIME
    if end + RAMP_DELAY > edge_time(stop["cycle"] + stop["cycles"] - 1):
        raise ValueError("the supply ramp does not fit in the clock stop")
    return start, end, "{vcal}", "{vsearch}"


PROGRAMS = {
    "lookup": lookup_program,
    "mismatch": mismatch_program,
    "array": array_program,
    "standby": standby_program,
    "drift": drift_program,
}

RAMPS = {"drift": drift_ramp}


def write_stimulus(name, folder):
    placed, end, _ = PROGRAMS[name]()
    text = [f"* generated by benches/program.py for the {name} bench, do not edit",
            f".param stop_time={edge_time(end + 1) * 1e9:.4f}n"]
    ramp = RAMPS[name](placed) if name in RAMPS else None
    if ramp is not None:
        text.append(f".param ramp_start={ramp[0] * 1e9:.4f}n ramp_end={ramp[1] * 1e9:.4f}n")
    text.append(stimulus(placed, end + 1, ramp))
    path = Path(folder) / f"{name}_stimulus.sp"
    path.write_text("\n".join(text))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name in PROGRAMS:
        print(write_stimulus(name, folder))
