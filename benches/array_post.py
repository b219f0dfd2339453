"""Figures of the full-array and standby benches from the waveforms the deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import program  # noqa: E402
from waveform import MeasureError, integral, logic_level, run_post, signal, value_at  # noqa: E402

SETTLE = 50e-12

# block groups of the core, each on its own supply source vrail_NAME in the deck
RAILS = ("array", "esl", "nsl", "write", "ctrl", "timing", "flag")
# the routed cam_ctrl, on its own source in the full-array deck, and the user's buffer on its clk pin
LOGIC_RAIL = "logic"
CLOCK_RAIL = "clock"
MATCH_LINES = tuple(f"xcore.ml{word}" for word in range(program.WORDS)) + ("xcore.rml",)


def calibration_faults(waves, vdd):
    time = waves["time"]
    start = program.edge_time(program.PROGRAM_START - 1)
    ready = logic_level(value_at(time, signal(waves, "ready"), start), vdd)
    failed = logic_level(value_at(time, signal(waves, "cal_fail"), start), vdd)
    return 0 if ready == 1 and failed == 0 else 1


def flag_errors(waves, vdd, placed, notes):
    time = waves["time"]
    wrong = calibration_faults(waves, vdd)
    if wrong:
        notes.append("calibration not ready, or failed, when the program starts")
    for item in placed:
        if item["kind"] != "search":
            continue
        sample = program.edge_time(item["cycle"]) + program.PERIOD - SETTLE
        for word in range(program.WORDS):
            level = logic_level(value_at(time, signal(waves, f"match{word}"), sample), vdd)
            if level != item["expect"][word]:
                wrong += 1
                notes.append(f"{item['label']}: match{word} reads {level}, expected {item['expect'][word]}")
        if logic_level(value_at(time, signal(waves, "rflag"), sample), vdd) != 0:
            wrong += 1
            notes.append(f"{item['label']}: rflag does not read a miss")
    return wrong


def flipped_cells(waves, vdd, stored, notes):
    """Storage nodes of all 256 cells at the end of the run against the words they must hold."""
    time = waves["time"]
    flipped = 0
    for word in range(program.WORDS):
        if word not in stored:
            raise MeasureError(f"no stored value for word {word}")
        for bit in range(program.BITS):
            expected = (stored[word] >> bit) & 1
            node = f"xcore.xword{word}.xbit{bit}_d"
            if logic_level(value_at(time, signal(waves, node), time[-1]), vdd) != expected:
                flipped += 1
                notes.append(f"{node} does not hold {expected}")
    return flipped


def rail_charge(waves, rail, begin, end):
    """Charge drawn from one block group's supply between two times."""
    return -integral(waves["time"], signal(waves, f"vrail_{rail}#branch"), begin, end)


def search_energy(waves, vdd, item, rails):
    """Energy drawn from each supply over the search's clock cycle."""
    start = program.edge_time(item["cycle"])
    return {rail: rail_charge(waves, rail, start, start + program.PERIOD) * vdd for rail in rails}


def energy_figures(energies):
    """Mean energy of each supply over the searches, in pJ, with the core's sum and the macro's.

    The core is the block groups of cam_core, and the macro adds the logic's rail. The user's clock
    buffer, which charges the clk pin, is printed apart and counted in neither.
    """
    if not energies:
        raise MeasureError("no random search")
    figures = {}
    for rail in RAILS + (LOGIC_RAIL, CLOCK_RAIL):
        figures[f"energy_{rail}_pj"] = sum(energy[rail] for energy in energies) / len(energies) * 1e12
    macro = RAILS + (LOGIC_RAIL,)
    figures["energy_pj"] = sum(figures[f"energy_{rail}_pj"] for rail in RAILS)
    figures["energy_macro_pj"] = sum(figures[f"energy_{rail}_pj"] for rail in macro)
    figures["energy_max_pj"] = max(sum(energy[rail] for rail in RAILS) for energy in energies) * 1e12
    figures["energy_macro_max_pj"] = max(sum(energy[rail] for rail in macro) for energy in energies) * 1e12
    return figures


def last_stop(placed):
    stops = [item for item in placed if item["kind"] == "stop"]
    if not stops:
        raise MeasureError("the program has no clock stop")
    stop = stops[-1]
    return program.edge_time(stop["cycle"]), program.edge_time(stop["cycle"] + stop["cycles"]), stop


def settled_stop(placed):
    """The last half of the clock stop, when the current has settled."""
    _, end, stop = last_stop(placed)
    return program.edge_time(stop["cycle"] + stop["cycles"] // 2), end


def standby_current(waves, placed):
    """Mean current of each block group's supply over the last half of the clock stop."""
    begin, end = settled_stop(placed)
    return {rail: rail_charge(waves, rail, begin, end) / (end - begin) for rail in RAILS}


def match_line_range(waves, placed):
    """Lowest and highest voltage of any match line over the whole clock stop."""
    begin, end, _ = last_stop(placed)
    inside = (waves["time"] >= begin) & (waves["time"] <= end)
    if not inside.any():
        raise MeasureError("no sample inside the clock stop")
    lowest = min(float(signal(waves, line)[inside].min()) for line in MATCH_LINES)
    highest = max(float(signal(waves, line)[inside].max()) for line in MATCH_LINES)
    return lowest, highest



def measure(name, waves, vdd):
    placed, _, stored = program.PROGRAMS[name]()
    notes = []
    wrong = flag_errors(waves, vdd, placed, notes)
    figures = {}
    if name == "array":
        flipped = flipped_cells(waves, vdd, stored, notes)
        figures["flipped_cells"] = flipped
        figures["wrong_flags"] = wrong + flipped
        figures.update(energy_figures([search_energy(waves, vdd, item, RAILS + (LOGIC_RAIL, CLOCK_RAIL)) for item in placed
                                       if item["kind"] == "search" and item["label"].startswith("random")]))
    else:
        figures["wrong_flags"] = wrong
        currents = standby_current(waves, placed)
        for rail in RAILS:
            figures[f"current_{rail}_ua"] = currents[rail] * 1e6
        figures["current_ua"] = sum(currents.values()) * 1e6
        figures["ml_min_v"], figures["ml_max_v"] = match_line_range(waves, placed)
    return figures, notes


if __name__ == "__main__":
    bench = sys.argv[1]
    sys.exit(run_post(bench, lambda waves, vdd: measure(bench, waves, vdd)))
