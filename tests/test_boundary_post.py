import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import program
from lookup_post import SETTLE, boundary_figures, boundary_replica_matches, boundary_levels, boundary_wrong_flags, precharge_figures, trip_lag
from waveform import MeasureError

VDD = 1.8
NS = 1e-9


def ramps(time, points, rest=VDD):
    """A level of `rest` with ramps through the listed (time, value) points."""
    stops = [(time[0], rest)] + sorted(points) + [(time[-1], rest)]
    return np.interp(time, [at for at, _ in stops], [value for _, value in stops])


def fall(start, width, end):
    """A line held high that falls linearly from `start` over `width` and recovers at `end`."""
    return [(start, VDD), (start + width, 0.0), (end - 0.4 * NS, 0.0), (end - 0.3 * NS, VDD)]


def precharge(request):
    """pre_b low from the request, rising through half supply 1 ns after it."""
    return [(request + 0.1 * NS, VDD), (request + 0.2 * NS, 0.0), (request + 0.95 * NS, 0.0), (request + 1.05 * NS, VDD)]


# replica and miss lines falling linearly, so that 0.8 vdd is reached a fifth of each fall in;
# the replica falls 2 ns long from 2.0 ns, the miss 1 ns long from 1.8 ns after the request
def lag_waves(replica_starts, miss_starts, replica_width=2 * NS, miss_width=1 * NS):
    time = np.arange(0, 100 * NS, 5e-12)
    calibration = [(10 * NS * (index + 1), 10 * NS * (index + 1) + 8 * NS) for index in range(len(replica_starts))]
    misses = [(60 * NS + 10 * NS * index, 60 * NS + 10 * NS * index + 8 * NS) for index in range(len(miss_starts))]
    pre_b, rml, ml = [], [], []
    for (request, end), start in zip(calibration, replica_starts):
        pre_b += precharge(request)
        rml += fall(request + start, replica_width, end)
    for (request, end), start in zip(misses, miss_starts):
        pre_b += precharge(request)
        ml += fall(request + start, miss_width, end)
    waves = {"time": time, "v(xcore.pre_b)": ramps(time, pre_b), "v(xcore.rml)": ramps(time, rml),
             "v(xcore.ml15)": ramps(time, ml)}
    return waves, calibration, misses


def test_trip_lag_is_taken_at_the_trip_level():
    # 0.8 vdd: replica at 2.4 ns, miss at 2.0 ns; half supply would give 3.0 less 2.3 ns
    waves, calibration, misses = lag_waves([2.0 * NS], [1.8 * NS])
    assert trip_lag(waves, VDD, calibration, misses) == pytest.approx(400e-12, abs=5e-12)


def test_a_leading_replica_gives_a_negative_trip_lag():
    waves, calibration, misses = lag_waves([1.5 * NS], [1.8 * NS], replica_width=1 * NS)
    assert trip_lag(waves, VDD, calibration, misses) == pytest.approx(-300e-12, abs=5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_lag_takes_the_earliest_replica_and_the_slowest_miss(order):
    # replica trips at 2.4 and 2.6 ns, misses at 2.0 and 1.9 ns
    waves, calibration, misses = lag_waves([2.0 * NS, 2.2 * NS][::order], [1.8 * NS, 1.7 * NS][::order])
    assert trip_lag(waves, VDD, calibration, misses) == pytest.approx(400e-12, abs=5e-12)


def test_a_line_that_never_falls_gives_no_trip_lag():
    waves, calibration, misses = lag_waves([2.0 * NS], [1.8 * NS])
    waves["v(xcore.ml15)"] = np.full_like(waves["time"], VDD)
    assert trip_lag(waves, VDD, calibration, misses) is None


def test_trip_lag_needs_every_line():
    waves, calibration, misses = lag_waves([2.0 * NS], [1.8 * NS])
    del waves["v(xcore.rml)"]
    with pytest.raises(MeasureError):
        trip_lag(waves, VDD, calibration, misses)


def test_trip_lag_needs_the_end_of_precharge():
    waves, calibration, misses = lag_waves([2.0 * NS], [1.8 * NS])
    waves["v(xcore.pre_b)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        trip_lag(waves, VDD, calibration, misses)


@pytest.mark.parametrize("order", [1, -1])
def test_precharge_levels_of_the_earliest_replica_and_the_lowest_line(order):
    figures = precharge_figures([2.1 * NS, 2.0 * NS][::order], [1.70, 1.75][::order], [1.60, 1.65][::order])
    assert figures["rml_at_precharge_end_mv"] == pytest.approx(1750)
    assert figures["ml_at_precharge_end_mv"] == pytest.approx(1600)


def test_precharge_levels_need_their_searches():
    with pytest.raises(MeasureError):
        precharge_figures([2.0 * NS], [1.7], [])


# boundary searches of word 15 holding STORED, R = 4
STORED = 0x1234
REPLICA = 4


def boundary_program():
    placed, end = program.expand(program.boundary_operations(STORED), start=2)
    program.expected_flags(placed, {15: STORED})
    return [item for item in placed if item["kind"] == "search" and item["boundary"]], end


def flag_waves(code=REPLICA + 1, reads=None):
    """req, code, flags and rflag of the boundary searches as the stored data give them, with `reads`
    mapping (search index, flag name) to a level that replaces the expected one in that search."""
    searches, end = boundary_program()
    time = np.arange(0, program.edge_time(end + 1), 10e-12)
    waves = {"time": time}
    pulses = []
    for item in searches:
        start = program.edge_time(item["cycle"])
        pulses += [(start + 0.05 * NS, 0.0), (start + 0.15 * NS, VDD), (start + 3.95 * NS, VDD), (start + 4.05 * NS, 0.0)]
    waves["v(req)"] = ramps(time, pulses, rest=0.0)
    for bit in range(4):
        waves[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    reads = reads or {}
    for name in [f"match{word}" for word in range(program.WORDS)] + ["rflag"]:
        level = np.zeros_like(time)
        for index, item in enumerate(searches):
            start = program.edge_time(item["cycle"])
            expect = item["expect"].get(int(name[5:]), 0) if name != "rflag" else 0
            window = (time >= start + 3 * NS) & (time < start + program.PERIOD)
            level[window] = reads.get((index, name), VDD * expect)
        waves[f"v({name})"] = level
    return waves, searches


def test_boundary_flags_as_stored_are_right():
    waves, searches = flag_waves()
    assert [item["expect"][15] for item in searches] == [1, 0, 1, 0]
    assert boundary_wrong_flags(waves, VDD, searches, REPLICA, []) == 0


@pytest.mark.parametrize("index", [1, 3])
def test_a_boundary_miss_that_reads_a_match_counts_once(index):
    notes = []
    waves, searches = flag_waves(reads={(index, "match15"): VDD})
    assert boundary_wrong_flags(waves, VDD, searches, REPLICA, notes) == 1
    assert searches[index]["label"] in notes[0] and "match15" in notes[0]


@pytest.mark.parametrize("read", [(0, "match15", 0.0), (2, "match3", VDD), (3, "match15", VDD / 2)])
def test_each_wrong_flag_counts(read):
    index, name, level = read
    waves, searches = flag_waves(reads={(index, name): level})
    assert boundary_wrong_flags(waves, VDD, searches, REPLICA, []) == 1


def test_the_replica_flag_counts_apart_from_the_words():
    waves, searches = flag_waves(reads={(1, "rflag"): VDD, (2, "rflag"): VDD})
    assert boundary_wrong_flags(waves, VDD, searches, REPLICA, []) == 0
    assert boundary_replica_matches(waves, VDD, searches) == 2
    clean, _ = flag_waves()
    assert boundary_replica_matches(clean, VDD, searches) == 0
    del clean["v(rflag)"]
    with pytest.raises(MeasureError):
        boundary_replica_matches(clean, VDD, searches)


@pytest.mark.parametrize("code", [REPLICA, REPLICA + 2, REPLICA + 3])
def test_a_wrong_code_during_a_boundary_search_fails(code):
    waves, searches = flag_waves(code=code)
    with pytest.raises(MeasureError):
        boundary_wrong_flags(waves, VDD, searches, REPLICA, [])


def test_a_code_that_moves_inside_a_boundary_search_fails():
    waves, searches = flag_waves()
    # code0 drops late in the last search, so it reads R at the sample
    late = program.edge_time(searches[-1]["cycle"]) + program.PERIOD - 2 * SETTLE
    waves["v(code0)"] = np.where(waves["time"] > late, 0.0, waves["v(code0)"])
    with pytest.raises(MeasureError):
        boundary_wrong_flags(waves, VDD, searches, REPLICA, [])


def test_boundary_code_saturates_at_15():
    waves, searches = flag_waves(code=15)
    assert boundary_wrong_flags(waves, VDD, searches, 15, []) == 0


def test_boundary_flags_need_every_flag():
    waves, searches = flag_waves()
    del waves["v(match7)"]
    with pytest.raises(MeasureError):
        boundary_wrong_flags(waves, VDD, searches, REPLICA, [])


def test_boundary_flags_need_every_request():
    waves, searches = flag_waves()
    waves["v(req)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        boundary_wrong_flags(waves, VDD, searches, REPLICA, [])


def strobe_waves(miss_start, strobe_at):
    """One boundary miss: precharge ends 1 ns after the request at 10 ns, the line falls 1 ns long from
    `miss_start` (half supply halfway), the strobe rises at `strobe_at`, the replica stands at 1.2 V."""
    time = np.arange(0, 20 * NS, 5e-12)
    request, end = 10 * NS, 18 * NS
    waves = {"time": time, "v(xcore.pre_b)": ramps(time, precharge(request)),
             "v(xcore.ml15)": ramps(time, fall(request + miss_start, 1 * NS, end)),
             "v(xcore.rml)": np.full_like(time, 1.2),
             "v(xcore.xperiphery.stb)": ramps(time, [(request + strobe_at - 50e-12, 0.0),
                                                      (request + strobe_at + 50e-12, VDD),
                                                      (request + strobe_at + 1 * NS, VDD),
                                                      (request + strobe_at + 1.1 * NS, 0.0)], rest=0.0)}
    return waves, [(request, end)]


def test_boundary_margin_and_levels_at_the_strobe():
    # half supply at 2.3 ns, strobe at 2.5 ns, where the line has fallen 70 % of the way
    waves, misses = strobe_waves(1.8 * NS, 2.5 * NS)
    measured = boundary_levels(waves, VDD, misses)
    assert measured[0]["margin"] == pytest.approx(200e-12, abs=5e-12)
    assert measured[0]["ml"] == pytest.approx(0.3 * VDD, abs=0.01)
    assert measured[0]["rml"] == pytest.approx(1.2)


def test_a_strobe_ahead_of_the_crossing_gives_a_negative_boundary_margin():
    waves, misses = strobe_waves(1.8 * NS, 2.1 * NS)
    assert boundary_levels(waves, VDD, misses)[0]["margin"] == pytest.approx(-200e-12, abs=5e-12)


def test_a_line_that_stays_high_gives_no_boundary_margin():
    waves, misses = strobe_waves(1.8 * NS, 2.5 * NS)
    waves["v(xcore.ml15)"] = np.full_like(waves["time"], VDD)
    measured = boundary_levels(waves, VDD, misses)
    assert measured[0]["margin"] is None
    notes = []
    figures = boundary_figures(measured, notes)
    assert "boundary_margin_ps" not in figures and notes
    assert figures["ml_at_boundary_strobe_mv"] == pytest.approx(VDD * 1e3)


def test_boundary_levels_need_the_strobe_and_the_lines():
    waves, misses = strobe_waves(1.8 * NS, 2.5 * NS)
    waves["v(xcore.xperiphery.stb)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        boundary_levels(waves, VDD, misses)
    waves, misses = strobe_waves(1.8 * NS, 2.5 * NS)
    del waves["v(xcore.rml)"]
    with pytest.raises(MeasureError):
        boundary_levels(waves, VDD, misses)


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_figures_pick_the_smallest_margin_and_the_highest_levels(order):
    measured = [{"margin": 200e-12, "ml": 0.30, "rml": 0.9}, {"margin": 100e-12, "ml": 0.50, "rml": 0.7}][::order]
    figures = boundary_figures(measured, [])
    assert figures["boundary_margin_ps"] == pytest.approx(100)
    assert figures["ml_at_boundary_strobe_mv"] == pytest.approx(500)
    assert figures["rml_at_boundary_strobe_mv"] == pytest.approx(900)


def test_boundary_figures_need_a_miss():
    with pytest.raises(MeasureError):
        boundary_figures([], [])


def test_boundary_searches_follow_every_other_search():
    for name in ("lookup", "mismatch"):
        placed, _, _ = program.PROGRAMS[name]()
        switch = [item for item in placed if item["kind"] == "boundary"]
        searches = [item for item in placed if item["kind"] == "search"]
        boundary = [item for item in searches if item["boundary"]]
        assert len(switch) == 1 and [item["expect"][15] for item in boundary] == [1, 0, 1, 0]
        assert all(item["cycle"] > switch[0]["cycle"] for item in boundary)
        assert all(item["cycle"] < switch[0]["cycle"] for item in searches if not item["boundary"])
        # the misses stay out of the margin, and the hits out of the latency
        assert not any(item["label"].startswith("miss_bit") or item["label"].startswith("hit") for item in boundary)
        assert boundary[1]["key"] ^ boundary[0]["key"] == 0x8000 and boundary[3]["key"] ^ boundary[2]["key"] == 0x8000


def test_the_boundary_level_moves_a_cycle_before_the_next_request():
    placed, end = program.expand([("search", 0x1, "a"), ("boundary", 1), ("search", 0x1, "b")])
    text = program.stimulus(placed, end + 1)
    assert "vboundary boundary 0 pwl(" in text
    switch = program.edge_time(placed[1]["cycle"])
    assert f"{switch * 1e9:.4f}n 0 {(switch + program.EDGE) * 1e9:.4f}n {{vdd}}" in text
    assert program.edge_time(placed[2]["cycle"]) - switch == pytest.approx(program.PERIOD)
    assert "vboundary" not in program.stimulus(*program.expand([("search", 0x1, "a")]))
