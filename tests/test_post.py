import numpy as np
import pytest

import array_post
import program
from lookup_post import replica_code, replica_lag, strobe_margin
from waveform import MeasureError

VDD = 1.8


def edge(time, at, width=50e-12, rise=True):
    level = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return level if rise else VDD - level


def test_margin_is_strobe_after_crossing():
    time = np.linspace(0, 8e-9, 8001)
    match_line = edge(time, 2.0e-9, rise=False)
    strobe = edge(time, 2.4e-9)
    crossing, margin = strobe_margin(time, match_line, strobe, VDD, 1.0e-9, 8e-9)
    assert crossing == pytest.approx(1.0e-9, abs=2e-12)
    assert margin == pytest.approx(400e-12, abs=2e-12)


def test_early_strobe_gives_a_negative_margin():
    time = np.linspace(0, 8e-9, 8001)
    match_line = edge(time, 2.4e-9, rise=False)
    strobe = edge(time, 2.0e-9)
    assert strobe_margin(time, match_line, strobe, VDD, 1.0e-9, 8e-9)[1] == pytest.approx(-400e-12, abs=2e-12)


def test_no_crossing_gives_no_margin():
    time = np.linspace(0, 8e-9, 8001)
    held = np.full_like(time, VDD)
    assert strobe_margin(time, held, edge(time, 2e-9), VDD, 1e-9, 8e-9) is None


def waves_with_supply(current):
    time = np.linspace(0, 40e-9, 40001)
    return {"time": time, "vcore#branch": current(time)}


def test_search_energy_from_the_supply_current():
    # 1 mA drawn (negative branch current) for 2 ns of the cycle at 1.8 V is 3.6 pJ
    item = {"cycle": 1}
    start = program.edge_time(1)
    waves = waves_with_supply(lambda time: np.where((time >= start) & (time < start + 2e-9), -1e-3, 0.0))
    assert array_post.search_energy(waves, VDD, item) == pytest.approx(3.6e-12, rel=1e-3)


def test_standby_current_over_the_clock_stop():
    placed = [{"kind": "stop", "cycle": 0, "cycles": 4}]
    waves = waves_with_supply(lambda time: np.full_like(time, -0.2e-6))
    assert array_post.standby_current(waves, placed) == pytest.approx(0.2e-6, rel=1e-6)


def test_standby_needs_a_clock_stop():
    with pytest.raises(MeasureError):
        array_post.standby_current(waves_with_supply(np.zeros_like), [{"kind": "search", "cycle": 0}])


def test_program_expects_a_hit_only_on_equal_words():
    placed, _ = program.expand([("write", 3, 0x1234), ("search", 0x1234, "hit"), ("search", 0x1235, "miss")])
    program.expected_flags(placed, {})
    hit, miss = placed[1], placed[2]
    assert hit["expect"][3] == 1 and sum(hit["expect"].values()) == 1
    assert sum(miss["expect"].values()) == 0
    assert placed[1]["cycle"] == placed[0]["cycle"] + 2


def test_discharge_of_an_earlier_hit_is_not_the_crossing():
    time = np.linspace(0, 8e-9, 8001)
    # a line left high by a hit falls in the discharge at 1.5 ns, is precharged, and misses at 3.0 ns
    match_line = edge(time, 1.5e-9, rise=False) + edge(time, 2.2e-9) - edge(time, 3.0e-9)
    strobe = edge(time, 3.3e-9)
    crossing, margin = strobe_margin(time, match_line, strobe, VDD, 1.0e-9, 8e-9, evaluate=2.5e-9)
    assert crossing == pytest.approx(2.0e-9, abs=2e-12)
    assert margin == pytest.approx(300e-12, abs=2e-12)


def pairs(*steps):
    return [probe for step in steps for probe in (step, step)]


def test_replica_code_of_a_boundary_at_code_5():
    # codes 1 to 5 read too early, 6 and above miss
    probes = pairs((8, False), (4, True), (6, False), (5, True))
    assert replica_code(probes) == (5, 8)


def test_replica_code_when_every_code_misses():
    assert replica_code(pairs((8, False), (4, False), (2, False), (1, False))) == (0, 3)


def test_replica_code_saturates_when_no_code_misses():
    assert replica_code(pairs((8, True), (12, True), (14, True), (15, True))) == (15, 15)


def test_a_split_pair_is_repeated_and_a_second_split_counts_as_early():
    probes = [(8, True), (8, False), (8, False), (8, False)]      # split, then agreeing misses
    probes += [(4, False), (4, True), (4, True), (4, False)]      # split twice: too early
    probes += pairs((6, False), (5, False))
    assert replica_code(probes) == (4, 7)


def test_replica_code_rejects_a_code_the_search_would_not_probe():
    with pytest.raises(MeasureError):
        replica_code(pairs((8, False), (2, False), (1, False), (1, False)))


def test_replica_code_needs_every_probe():
    with pytest.raises(MeasureError):
        replica_code(pairs((8, False), (4, True), (6, False)))


def test_replica_lag_takes_the_earliest_replica_and_the_slowest_miss():
    assert replica_lag([420e-12, 400e-12], [330e-12, 350e-12]) == pytest.approx(50e-12)
    assert replica_lag([400e-12, 420e-12], [350e-12, 330e-12]) == pytest.approx(50e-12)


def test_a_leading_replica_gives_a_negative_lag():
    assert replica_lag([300e-12], [350e-12]) == pytest.approx(-50e-12)


def test_replica_lag_needs_crossings():
    with pytest.raises(MeasureError):
        replica_lag([], [350e-12])
