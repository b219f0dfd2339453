"""Figures of the full-array and standby benches from the waveforms the deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import program  # noqa: E402
from waveform import MeasureError, integral, logic_level, run_post, signal, value_at  # noqa: E402

SETTLE = 50e-12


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


def search_energy(waves, vdd, item):
    """Energy drawn from the core supply over the search's clock cycle."""
    start = program.edge_time(item["cycle"])
    charge = -integral(waves["time"], signal(waves, "vcore#branch"), start, start + program.PERIOD)
    return charge * vdd


def standby_current(waves, placed):
    """Mean core supply current over the last half of the clock stop."""
    stops = [item for item in placed if item["kind"] == "stop"]
    if not stops:
        raise MeasureError("the program has no clock stop")
    stop = stops[-1]
    end = program.edge_time(stop["cycle"] + stop["cycles"])
    begin = program.edge_time(stop["cycle"] + stop["cycles"] // 2)
    return -integral(waves["time"], signal(waves, "vcore#branch"), begin, end) / (end - begin)


def measure(name, waves, vdd):
    placed, _, _ = program.PROGRAMS[name]()
    notes = []
    figures = {"wrong_flags": flag_errors(waves, vdd, placed, notes)}
    if name == "array":
        energies = [search_energy(waves, vdd, item) for item in placed
                    if item["kind"] == "search" and item["label"].startswith("random")]
        if not energies:
            raise MeasureError("no random search")
        figures["energy_pj"] = sum(energies) / len(energies) * 1e12
        figures["energy_max_pj"] = max(energies) * 1e12
    else:
        figures["current_ua"] = standby_current(waves, placed) * 1e6
    return figures, notes


if __name__ == "__main__":
    bench = sys.argv[1]
    sys.exit(run_post(bench, lambda waves, vdd: measure(bench, waves, vdd)))
