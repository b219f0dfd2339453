"""Figures of the lookup and mismatch benches from the waveforms the deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import program  # noqa: E402
from waveform import MeasureError, crossing, logic_level, peak, run_post, signal, value_at, worst  # noqa: E402

STAGES = 15
SETTLE = 50e-12
CODE_SETTLE = 1e-9


def request_edges(waves, vdd, before=None):
    time, req = waves["time"], signal(waves, "req")
    edges = []
    after = time[0]
    while True:
        edge = crossing(time, req, vdd / 2, "rise", after=after, before=before)
        if edge is None:
            return edges
        edges.append(edge)
        after = edge + 1e-9


def idle_faults(waves, vdd, edges):
    """stb and every delay-line stage must be idle just before each discharge."""
    time = waves["time"]
    faults = 0
    for edge in edges:
        at = edge - 10e-12
        if value_at(time, signal(waves, "xcore.xperiphery.stb"), at) > 0.1 * vdd:
            faults += 1
        for stage in range(1, STAGES + 1):
            if value_at(time, signal(waves, f"xcore.xperiphery.xdelay.tap{stage}"), at) > 0.1 * vdd:
                faults += 1
            if value_at(time, signal(waves, f"xcore.xperiphery.xdelay.slow{stage}"), at) < 0.9 * vdd:
                faults += 1
    return faults


def ready_faults(waves, vdd, placed):
    """Operations presented while `ready` is not high, sampled where the user presents each one."""
    time, ready = waves["time"], signal(waves, "ready")
    faults = []
    for item in placed:
        if item["kind"] == "stop":
            continue
        present = program.edge_time(item["cycle"] - 1) + program.PRESENT_DELAY
        if logic_level(value_at(time, ready, present), vdd) != 1:
            faults.append(f"{item.get('label', item['kind'])} in cycle {item['cycle']}")
    return faults


def strobe_margin(time, match_line, strobe, vdd, request, end, evaluate=None):
    """Crossing of a missing match line through half supply, from the request, and the strobe's lead over it.

    The crossing is searched from `evaluate` on (the end of precharge), so that the discharge of a
    line left high by an earlier hit is not taken for it."""
    fall = crossing(time, match_line, vdd / 2, "fall", after=request if evaluate is None else evaluate, before=end)
    rise = crossing(time, strobe, vdd / 2, "rise", after=request, before=end)
    if fall is None or rise is None:
        return None
    return fall - request, rise - fall


def strobe_after(waves, vdd, start):
    return crossing(waves["time"], signal(waves, "xcore.xperiphery.stb"), vdd / 2, "rise", after=start,
                    before=start + program.PERIOD)


def replica_code(probes):
    """R, the largest code that the calibration found too early, from each calibration search's
    code and replica reading in order (True for too early), stepped as cam_ctrl steps them.

    Returns R and the code that calibration sets. Raises MeasureError where a search ran at a code
    the successive approximation would not have probed, or where the searches end before it does."""
    best, mask, code = 0, 8, 8
    second = retry = first_early = False
    for index, (probed, early) in enumerate(probes):
        if probed != code:
            raise MeasureError(f"calibration search {index} ran at code {probed}, expected {code}")
        if not second:
            first_early, second = early, True
            continue
        if first_early != early and not retry:
            retry, second = True, False
            continue
        best = code if (first_early or early) else best
        second = retry = False
        if mask == 1:
            return best, min(best + 3, 15)
        mask >>= 1
        code = best | mask
    raise MeasureError(f"calibration ended after {len(probes)} searches, before its last probe")


def replica_lag(replica_crossings, crossings):
    """Earliest replica crossing in calibration less the slowest single-miss crossing, positive when the replica is later."""
    return worst(replica_crossings, "min") - worst(crossings, "max")


def code_at(waves, vdd, at):
    time = waves["time"]
    code = 0
    for bit in range(4):
        level = logic_level(value_at(time, signal(waves, f"code{bit}"), at), vdd)
        if level is None:
            raise MeasureError(f"code{bit} unknown at {at * 1e9:.2f} ns")
        code |= level << bit
    return code


def measure(waves, vdd, placed, final, word=15, column=True, forced_code=False):
    time = waves["time"]
    figures = {}
    notes = []
    wrong = 0

    # calibration
    program_start = program.edge_time(program.PROGRAM_START - 1)
    calibration = request_edges(waves, vdd, before=program_start)
    figures["cal_searches"] = len(calibration)
    if len(calibration) < 8:
        raise MeasureError(f"only {len(calibration)} calibration searches")
    probes, replica_crossings = [], []
    for edge in calibration:
        sample = program.FIRST_EDGE + program.PERIOD * round((edge - program.FIRST_EDGE) / program.PERIOD + 1)
        reading = logic_level(value_at(time, signal(waves, "rflag"), sample - SETTLE), vdd)
        if reading is None:
            wrong += 1
            notes.append(f"rflag unknown at {sample * 1e9:.1f} ns")
        probes.append((code_at(waves, vdd, edge + CODE_SETTLE), reading != 0))
        evaluate = crossing(time, signal(waves, "xcore.pre_b"), vdd / 2, "rise", after=edge, before=sample)
        replica = None if evaluate is None else crossing(time, signal(waves, "xcore.rml"), vdd / 2, "fall",
                                                          after=evaluate, before=sample)
        if replica is None:
            raise MeasureError(f"no replica crossing in the calibration search at {edge * 1e9:.1f} ns")
        replica_crossings.append(replica - edge)
    ready = logic_level(value_at(time, signal(waves, "ready"), program_start), vdd)
    failed = logic_level(value_at(time, signal(waves, "cal_fail"), program_start), vdd)
    if ready != 1 or failed != 0:
        wrong += 1
        notes.append("calibration not ready, or failed, when the program starts")
    code = code_at(waves, vdd, time[-1])
    figures["code"] = code
    figures["replica_code"], calibrated = replica_code(probes)
    if forced_code:
        figures["calibrated_code"] = calibrated
    elif calibrated != code:
        wrong += 1
        notes.append(f"code {code} at the end, but the calibration searches give {calibrated}")

    # program searches
    edges = list(calibration)
    latencies, margins, crossings, strobes = [], [], [], {}
    for item in placed:
        if item["kind"] != "search":
            continue
        start = program.edge_time(item["cycle"])
        request = crossing(time, signal(waves, "req"), vdd / 2, "rise", after=start - 0.2e-9, before=start + 2e-9)
        if request is None:
            raise MeasureError(f"no request for {item['label']}")
        edges.append(request)
        sample = start + program.PERIOD - SETTLE
        flag = logic_level(value_at(time, signal(waves, f"match{word}"), sample), vdd)
        if flag != item["expect"][word]:
            wrong += 1
            notes.append(f"{item['label']}: match{word} reads {flag}, expected {item['expect'][word]}")
        replica = logic_level(value_at(time, signal(waves, "rflag"), sample), vdd)
        if replica != 0:
            wrong += 1
            notes.append(f"{item['label']}: rflag reads {replica}, expected 0")
        match_line = signal(waves, f"xcore.ml{word}")
        if item["label"].startswith("miss_bit") and not item["label"].startswith("miss_bit15") \
                or item["label"] == "miss_energizer":
            precharge = crossing(time, signal(waves, "xcore.pre_b"), vdd / 2, "fall", after=request,
                                 before=start + program.PERIOD)
            if precharge is None:
                raise MeasureError(f"no precharge in {item['label']}")
            if peak(time, match_line, precharge, start + program.PERIOD - SETTLE) >= vdd / 2:
                wrong += 1
                notes.append(f"{item['label']}: match line rose past half supply")
        strobe = strobe_after(waves, vdd, request)
        if strobe is not None:
            strobes[item["label"]] = strobe - request
        if item["expect"][word] == 1:
            valid = crossing(time, signal(waves, f"match{word}"), vdd / 2, "rise", after=request,
                             before=start + program.PERIOD)
            latencies.append(None if valid is None else valid - request)
        if item["label"].startswith("miss_bit15"):
            evaluate = crossing(time, signal(waves, "xcore.pre_b"), vdd / 2, "rise", after=request,
                                before=start + program.PERIOD)
            if evaluate is None:
                raise MeasureError(f"no end of precharge in {item['label']}")
            measured = strobe_margin(time, match_line, signal(waves, "xcore.xperiphery.stb"), vdd, request,
                                     start + program.PERIOD, evaluate)
            if measured is None:
                notes.append(f"{item['label']}: no crossing or no strobe")
                continue
            crossings.append(measured[0])
            margins.append(measured[1])

    # idle delay line before every discharge
    faults = idle_faults(waves, vdd, edges)
    figures["idle_faults"] = faults
    wrong += faults

    # ready at every presentation
    late = ready_faults(waves, vdd, placed)
    figures["ready_faults"] = len(late)
    wrong += len(late)
    notes += [f"{fault} presented while ready is low" for fault in late]

    figures["wrong_flags"] = wrong

    # stored cells at the end
    end = time[-1]
    flipped = 0
    cells = [(f"xcore.xword{word}.xbit{bit}_d", (final[word] >> bit) & 1) for bit in range(program.BITS)]
    if column:
        cells += [(f"xcore.xcolumn{row}.d", (final.get(row, 0) >> 15) & 1) for row in range(15)]
    for node, expected in cells:
        if logic_level(value_at(time, signal(waves, node), end), vdd) != expected:
            flipped += 1
            notes.append(f"{node} does not hold {expected}")
    figures["flipped_cells"] = flipped

    # timing
    if latencies and None not in latencies:
        figures["latency_ns"] = worst(latencies, "max") * 1e9
    else:
        notes.append("a hit gave no flag edge, so latency is not measured")
    if margins and len(margins) == sum(1 for i in placed if i.get("label", "").startswith("miss_bit15")):
        figures["margin_ps"] = worst(margins, "min") * 1e12
        slowest = worst(crossings, "max")
        if len(calibration) >= 2:
            mid = strobe_after(waves, vdd, calibration[1])
            if mid is not None:
                figures["margin_mid_ps"] = (mid - calibration[1] - slowest) * 1e12
        figures["crossing_ps"] = slowest * 1e12
        figures["replica_crossing_ps"] = worst(replica_crossings, "min") * 1e12
        figures["replica_lag_ps"] = replica_lag(replica_crossings, crossings) * 1e12
    else:
        notes.append("a single miss gave no crossing or strobe, so the margin is not measured")
    if "miss_bit15_after_stop" in strobes and "miss_bit15_other_after_hit" in strobes:
        figures["stop_delta_ps"] = (strobes["miss_bit15_after_stop"] - strobes["miss_bit15_other_after_hit"]) * 1e12
    return figures, notes


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else "lookup"
    placed, _, final = program.PROGRAMS[bench]()
    sys.exit(run_post(bench, lambda waves, vdd: measure(waves, vdd, placed, final, column=(bench == "lookup"))))
