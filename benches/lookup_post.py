"""Figures of the lookup and mismatch benches from the waveforms the deck wrote."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import program  # noqa: E402
from waveform import MeasureError, crossing, logic_level, peak, run_post, signal, value_at, worst  # noqa: E402

STAGES = 15
SETTLE = 50e-12
CODE_SETTLE = 1e-9
# the flag latch decides near this fraction of the supply
TRIP = 0.8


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
        if item["kind"] in ("stop", "boundary"):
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


def request_at(waves, vdd, item):
    start = program.edge_time(item["cycle"])
    request = crossing(waves["time"], signal(waves, "req"), vdd / 2, "rise", after=start - 0.2e-9, before=start + 2e-9)
    if request is None:
        raise MeasureError(f"no request for {item['label']}")
    return request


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


def precharge_end(waves, vdd, request, end):
    crossed = crossing(waves["time"], signal(waves, "xcore.pre_b"), vdd / 2, "rise", after=request, before=end)
    if crossed is None:
        raise MeasureError(f"no end of precharge after the request at {request * 1e9:.2f} ns")
    return crossed


def line_fall(waves, vdd, line, level, request, end):
    """Fall of a match line through `level` after the end of precharge, from the request, or None."""
    evaluate = precharge_end(waves, vdd, request, end)
    fall = crossing(waves["time"], signal(waves, line), level, "fall", after=evaluate, before=end)
    return None if fall is None else fall - request


def trip_lag(waves, vdd, calibration, misses):
    """replica_lag at the latch's trip level, from the (request, end) windows of the calibration searches
    and of the bit-15 single misses, or None where a line has no such crossing."""
    replica = [line_fall(waves, vdd, "xcore.rml", TRIP * vdd, *window) for window in calibration]
    crossings = [line_fall(waves, vdd, "xcore.ml15", TRIP * vdd, *window) for window in misses]
    if not replica or not crossings:
        raise MeasureError("no search to take the lag at the trip level from")
    if None in replica or None in crossings:
        return None
    return replica_lag(replica, crossings)


def boundary_wrong_flags(waves, vdd, searches, replica, notes, word=15):
    """Word flags of the searches at code R + 1 that read a match on a miss, and hits of `word` that read a miss.

    Every flag is sampled where the other searches sample theirs. A code other than R + 1 during a
    search, or a search without its request, raises MeasureError."""
    time = waves["time"]
    expected = min(replica + 1, 15)
    wrong = 0
    for item in searches:
        request = request_at(waves, vdd, item)
        sample = program.edge_time(item["cycle"]) + program.PERIOD - SETTLE
        for at in (request, sample):
            code = code_at(waves, vdd, at)
            if code != expected:
                raise MeasureError(f"{item['label']}: code {code} at {at * 1e9:.2f} ns, expected R + 1 = {expected}")
        flags = [(f"match{line}", item["expect"][line]) for line in range(program.WORDS)]
        for name, expect in flags:
            flag = logic_level(value_at(time, signal(waves, name), sample), vdd)
            if expect == 0 and flag != 0 or name == f"match{word}" and expect == 1 and flag != 1:
                wrong += 1
                notes.append(f"{item['label']}: {name} reads {flag}, expected {expect}")
    return wrong


def boundary_replica_matches(waves, vdd, searches):
    """Searches at code R + 1 in which rflag reads a match.

    The replica discharges through its bit-15 path of the key's polarity, and calibration saw only
    the one that the key held then, so a match here comes from the other path and is counted apart
    from the words' flags."""
    time = waves["time"]
    reads = 0
    for item in searches:
        sample = program.edge_time(item["cycle"]) + program.PERIOD - SETTLE
        if logic_level(value_at(time, signal(waves, "rflag"), sample), vdd) != 0:
            reads += 1
    return reads


def precharge_figures(replica_crossings, replica_levels, miss_levels):
    """Levels at the end of precharge, in mV: the replica's in the calibration search with the earliest
    replica crossing, which sets replica_lag_ps, and the lowest word-15 line of the bit-15 misses, the
    nearest to the trip level when the discharge begins."""
    if not replica_crossings or len(replica_crossings) != len(replica_levels) or not miss_levels:
        raise MeasureError("no levels at the end of precharge")
    earliest = replica_crossings.index(min(replica_crossings))
    return {"rml_at_precharge_end_mv": replica_levels[earliest] * 1e3,
            "ml_at_precharge_end_mv": min(miss_levels) * 1e3}


def boundary_levels(waves, vdd, misses, word=15):
    """Strobe lead over the half-supply fall of `word`'s line and both lines' levels at the strobe, in each
    (request, end) window of a boundary miss, with None in place of a lead where the line did not fall."""
    time = waves["time"]
    measured = []
    for request, end in misses:
        evaluate = precharge_end(waves, vdd, request, end)
        strobe = strobe_after(waves, vdd, request)
        if strobe is None:
            raise MeasureError(f"no strobe after the request at {request * 1e9:.2f} ns")
        fall = crossing(time, signal(waves, f"xcore.ml{word}"), vdd / 2, "fall", after=evaluate, before=end)
        measured.append({
            "margin": None if fall is None else strobe - fall,
            "ml": value_at(time, signal(waves, f"xcore.ml{word}"), strobe),
            "rml": value_at(time, signal(waves, "xcore.rml"), strobe),
        })
    return measured


def boundary_figures(measured, notes):
    """The smallest lead, and the highest level of each line at the strobe, the nearest to reading a match."""
    if not measured:
        raise MeasureError("no boundary search misses")
    figures = {"ml_at_boundary_strobe_mv": max(level["ml"] for level in measured) * 1e3,
               "rml_at_boundary_strobe_mv": max(level["rml"] for level in measured) * 1e3}
    margins = [level["margin"] for level in measured]
    if None in margins:
        notes.append("a boundary miss did not fall through half supply, so boundary_margin_ps is not measured")
    else:
        figures["boundary_margin_ps"] = min(margins) * 1e12
    return figures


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
    probes, replica_crossings, calibration_windows, replica_precharged = [], [], [], []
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
        calibration_windows.append((edge, sample))
        replica_precharged.append(value_at(time, signal(waves, "xcore.rml"), evaluate))
    ready = logic_level(value_at(time, signal(waves, "ready"), program_start), vdd)
    failed = logic_level(value_at(time, signal(waves, "cal_fail"), program_start), vdd)
    if ready != 1 or failed != 0:
        wrong += 1
        notes.append("calibration not ready, or failed, when the program starts")
    # the calibrated code, read before the boundary searches replace it
    switches = [item for item in placed if item["kind"] == "boundary"]
    code = code_at(waves, vdd, program.edge_time(switches[0]["cycle"]) - SETTLE if switches else time[-1])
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
    misses, miss_precharged = [], []
    for item in placed:
        if item["kind"] != "search":
            continue
        start = program.edge_time(item["cycle"])
        request = request_at(waves, vdd, item)
        edges.append(request)
        if item["boundary"]:
            continue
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
            misses.append((request, start + program.PERIOD))
            miss_precharged.append(value_at(time, match_line, evaluate))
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
    if misses:
        lag = trip_lag(waves, vdd, calibration_windows, misses)
        if lag is None:
            notes.append(f"a line did not fall through {TRIP:g} vdd after precharge, so replica_lag_trip_ps is not measured")
        else:
            figures["replica_lag_trip_ps"] = lag * 1e12
        figures.update(precharge_figures(replica_crossings, replica_precharged, miss_precharged))
    if "miss_bit15_after_stop" in strobes and "miss_bit15_other_after_hit" in strobes:
        figures["stop_delta_ps"] = (strobes["miss_bit15_after_stop"] - strobes["miss_bit15_other_after_hit"]) * 1e12

    # both bit-15 misses after a hit at code R + 1
    boundary = [item for item in placed if item["kind"] == "search" and item["boundary"]]
    if boundary:
        figures["boundary_wrong_flags"] = boundary_wrong_flags(waves, vdd, boundary, figures["replica_code"], notes, word)
        figures["boundary_replica_matches"] = boundary_replica_matches(waves, vdd, boundary)
        boundary_windows = [(request_at(waves, vdd, item), program.edge_time(item["cycle"]) + program.PERIOD)
                            for item in boundary if item["expect"][word] == 0]
        figures.update(boundary_figures(boundary_levels(waves, vdd, boundary_windows, word), notes))
    return figures, notes


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else "lookup"
    placed, _, final = program.PROGRAMS[bench]()
    sys.exit(run_post(bench, lambda waves, vdd: measure(waves, vdd, placed, final, column=(bench == "lookup"))))
