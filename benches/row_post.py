"""Figures of the word-row bench from the waveforms the deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveform import MeasureError, crossing, logic_level, run_post, signal, value_at  # noqa: E402

BITS = 16
PERIOD = 8e-9
STOP = 120e-9
FINAL = 0x33A2

# searches in the order of the deck, with the read each must give
SEARCHES = (
    ("hit", True),
    ("miss_bit0", False),
    ("miss_bit1", False),
    ("miss_bit2", False),
    ("hit_before_bit15_stored1", True),
    ("miss_bit15_stored1", False),
    ("hit_after_rewrite", True),
    ("miss_bit15_stored0", False),
    ("miss_all", False),
    ("hit_last", True),
)


def storage_node(waves, bit):
    # signoff names the node of the extracted row xrow.xbitN_d in the file, the schematic's xrow.xbitN.d
    extracted = f"v(xrow.xbit{bit}_d)"
    return waves[extracted] if extracted in waves else signal(waves, f"xrow.xbit{bit}.d")


def request_edges(time, req, vdd):
    edges = []
    after = time[0]
    while True:
        edge = crossing(time, req, vdd / 2, "rise", after=after)
        if edge is None:
            return edges
        edges.append(edge)
        after = edge + 1e-9


def measure(waves, vdd):
    time = waves["time"]
    req, stb = signal(waves, "req"), signal(waves, "stb")
    nsl_en, match_line = signal(waves, "nsl_en"), signal(waves, "ml")
    figures, notes = {}, []
    wrong = 0
    if time[-1] < STOP - 1e-12:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, before {STOP * 1e9:.0f} ns")

    edges = request_edges(time, req, vdd)
    if len(edges) != len(SEARCHES):
        raise MeasureError(f"{len(edges)} searches in the run, expected {len(SEARCHES)}")

    hit_levels, miss_levels, crossings, slacks = [], [], [], []
    for (label, hit), request in zip(SEARCHES, edges):
        end = crossing(time, stb, vdd / 2, "rise", after=request, before=request + PERIOD)
        if end is None:
            raise MeasureError(f"{label}: no strobe")
        level = value_at(time, match_line, end)
        if hit:
            hit_levels.append(level)
            if level < 0.8 * vdd:
                wrong += 1
                notes.append(f"{label}: ml at {level * 1e3:.0f} mV at the end of evaluation, expected a hit")
        else:
            miss_levels.append(level)
            if level > 0.2 * vdd:
                wrong += 1
                notes.append(f"{label}: ml at {level * 1e3:.0f} mV at the end of evaluation, expected a miss")
        if label.startswith("miss_bit15"):
            evaluate = crossing(time, nsl_en, vdd / 2, "rise", after=request, before=end)
            if evaluate is None:
                notes.append(f"{label}: nsl_en does not rise before the strobe")
                continue
            half = crossing(time, match_line, vdd / 2, "fall", after=evaluate, before=request + PERIOD)
            low = crossing(time, match_line, 0.2 * vdd, "fall", after=evaluate, before=request + PERIOD)
            if half is None or low is None:
                notes.append(f"{label}: ml does not fall after nsl_en")
            else:
                crossings.append(half - evaluate)
                slacks.append(end - low)

    # stored word at the end
    for bit in range(BITS):
        expected = (FINAL >> bit) & 1
        held = logic_level(value_at(time, storage_node(waves, bit), STOP), vdd)
        if held != expected:
            wrong += 1
            notes.append(f"bit {bit} holds {held}, expected {expected}")

    figures["wrong_reads"] = wrong
    figures["hit_low_mv"] = min(hit_levels) * 1e3
    figures["miss_high_mv"] = max(miss_levels) * 1e3
    if len(crossings) == 2:
        figures["miss15_crossing_ps"] = max(crossings) * 1e12
        figures["miss15_slack_ps"] = min(slacks) * 1e12
    return figures, notes


if __name__ == "__main__":
    sys.exit(run_post("row", measure))
