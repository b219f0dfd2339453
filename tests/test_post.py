import numpy as np
import pytest

import array_post
import program
from lookup_post import replica_code, replica_lag, strobe_margin
from waveform import MeasureError

VDD = 1.8
MACRO_RAILS = array_post.RAILS + (array_post.LOGIC_RAIL, array_post.CLOCK_RAIL)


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


def waves_with_rails(currents, time=None):
    """Branch currents of the seven block-group sources, the logic's and the clock buffer's, zero where not given."""
    time = np.linspace(0, 40e-9, 40001) if time is None else time
    waves = {"time": time}
    for rail in MACRO_RAILS:
        waves[f"vrail_{rail}#branch"] = currents[rail](time) if rail in currents else np.zeros_like(time)
    return waves


def window(start, stop, current):
    return lambda time: np.where((time >= start) & (time < stop), current, 0.0)


def test_search_energy_of_each_block_group():
    # drawn current is a negative branch current: 1 mA for 2 ns and 0.5 mA for 1 ns at 1.8 V
    item = {"cycle": 1}
    start = program.edge_time(1)
    waves = waves_with_rails({"nsl": window(start, start + 2e-9, -1e-3),
                              "timing": window(start + 1e-9, start + 2e-9, -0.5e-3),
                              "logic": window(start, start + 0.5e-9, -0.1e-3)})
    energy = array_post.search_energy(waves, VDD, item, MACRO_RAILS)
    assert energy["nsl"] == pytest.approx(3.6e-12, rel=1e-3)
    assert energy["timing"] == pytest.approx(0.9e-12, rel=1e-3)
    assert energy["logic"] == pytest.approx(0.09e-12, rel=1e-3)
    assert energy["array"] == pytest.approx(0.0, abs=1e-18)


def test_search_energy_keeps_to_its_own_cycle():
    # charge in the next cycle is not this search's
    start = program.edge_time(1)
    waves = waves_with_rails({"ctrl": window(start + program.PERIOD, start + program.PERIOD + 2e-9, -1e-3)})
    assert array_post.search_energy(waves, VDD, {"cycle": 1}, MACRO_RAILS)["ctrl"] == pytest.approx(0.0, abs=1e-18)


def test_search_energy_needs_every_rail():
    for rail in ("flag", "logic", "clock"):
        waves = waves_with_rails({})
        del waves[f"vrail_{rail}#branch"]
        with pytest.raises(MeasureError):
            array_post.search_energy(waves, VDD, {"cycle": 1}, MACRO_RAILS)


def energies(array, nsl, logic=0.0, clock=0.0):
    values = dict.fromkeys(MACRO_RAILS, 0.0)
    values.update(array=array, nsl=nsl, logic=logic, clock=clock)
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_energy_figures_mean_sum_and_largest(order):
    searches = [energies(1e-12, 2e-12, 0.1e-12, 0.2e-12), energies(0.5e-12, 0.5e-12, 1.5e-12, 0.4e-12)][::order]
    figures = array_post.energy_figures(searches)
    assert figures["energy_array_pj"] == pytest.approx(0.75)
    assert figures["energy_nsl_pj"] == pytest.approx(1.25)
    assert figures["energy_flag_pj"] == pytest.approx(0.0)
    assert figures["energy_logic_pj"] == pytest.approx(0.8)
    assert figures["energy_clock_pj"] == pytest.approx(0.3)
    # the core leaves the logic out, the macro counts it, and neither counts the user's clock buffer
    assert figures["energy_pj"] == pytest.approx(2.0)
    assert figures["energy_macro_pj"] == pytest.approx(2.8)
    # the largest search of the core is the first, of the macro the second
    assert figures["energy_max_pj"] == pytest.approx(3.0)
    assert figures["energy_macro_max_pj"] == pytest.approx(3.1)


def test_energy_figures_need_a_search():
    with pytest.raises(MeasureError):
        array_post.energy_figures([])


def test_standby_current_of_each_block_group():
    placed = [{"kind": "stop", "cycle": 0, "cycles": 4}]
    waves = waves_with_rails({"array": lambda time: np.full_like(time, -0.2e-6),
                              "write": lambda time: np.full_like(time, -0.05e-6)})
    currents = array_post.standby_current(waves, placed)
    assert currents["array"] == pytest.approx(0.2e-6, rel=1e-6)
    assert currents["write"] == pytest.approx(0.05e-6, rel=1e-6)
    assert currents["esl"] == pytest.approx(0.0, abs=1e-15)


def test_standby_current_from_the_last_half_of_the_stop():
    # a 1 uA tail in the first half of the stop is left out
    placed = [{"kind": "stop", "cycle": 0, "cycles": 4}]
    middle = program.edge_time(2)
    waves = waves_with_rails({"timing": lambda time: np.where(time < middle, -1e-6, -0.1e-6)})
    assert array_post.standby_current(waves, placed)["timing"] == pytest.approx(0.1e-6, rel=1e-3)


def test_standby_needs_a_clock_stop():
    with pytest.raises(MeasureError):
        array_post.standby_current(waves_with_rails({}), [{"kind": "search", "cycle": 0}])


def match_line_waves(low_line, high_line):
    time = np.linspace(0, 40e-9, 4001)
    waves = {"time": time}
    for line in array_post.MATCH_LINES:
        waves[f"v({line})"] = np.zeros_like(time)
    begin = program.edge_time(0)
    waves[f"v({low_line})"] = np.where(time > begin + 5e-9, -0.3, 0.0)
    waves[f"v({high_line})"] = np.where(time > begin + 9e-9, 0.02, 0.0)
    # a line still high from the last search, before the stop begins
    waves["v(xcore.ml7)"] = np.where(time < begin - 1e-9, VDD, 0.0)
    return waves


@pytest.mark.parametrize("low_line, high_line", [("xcore.ml0", "xcore.rml"), ("xcore.rml", "xcore.ml15")])
def test_match_line_range_over_the_stop(low_line, high_line):
    placed = [{"kind": "stop", "cycle": 0, "cycles": 4}]
    lowest, highest = array_post.match_line_range(match_line_waves(low_line, high_line), placed)
    assert lowest == pytest.approx(-0.3)
    assert highest == pytest.approx(0.02)


def test_match_line_range_needs_every_line():
    waves = match_line_waves("xcore.ml0", "xcore.rml")
    del waves["v(xcore.ml9)"]
    with pytest.raises(MeasureError):
        array_post.match_line_range(waves, [{"kind": "stop", "cycle": 0, "cycles": 4}])


def cell_waves(stored, flip=None, level=None):
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time}
    for word in range(program.WORDS):
        for bit in range(program.BITS):
            waves[f"v(xcore.xword{word}.xbit{bit}_d)"] = np.full_like(time, VDD * ((stored[word] >> bit) & 1))
    if flip is not None:
        word, bit = flip
        waves[f"v(xcore.xword{word}.xbit{bit}_d)"][-1] = VDD - waves[f"v(xcore.xword{word}.xbit{bit}_d)"][-1] \
            if level is None else level
    return waves


STORED = {word: (0x9A5C * (word + 1)) & 0xFFFF for word in range(program.WORDS)}


def test_no_flipped_cell_when_every_word_holds():
    assert array_post.flipped_cells(cell_waves(STORED), VDD, STORED, []) == 0


@pytest.mark.parametrize("flip", [(0, 0), (15, 15), (7, 3)])
def test_a_flipped_cell_is_counted(flip):
    notes = []
    assert array_post.flipped_cells(cell_waves(STORED, flip), VDD, STORED, notes) == 1
    assert f"xword{flip[0]}.xbit{flip[1]}_d" in notes[0]


def test_a_cell_between_levels_counts_as_flipped():
    assert array_post.flipped_cells(cell_waves(STORED, (4, 9), level=VDD / 2), VDD, STORED, []) == 1


def test_flipped_cells_needs_every_node_and_word():
    waves = cell_waves(STORED)
    del waves["v(xcore.xword12.xbit5_d)"]
    with pytest.raises(MeasureError):
        array_post.flipped_cells(waves, VDD, STORED, [])
    partial = {word: value for word, value in STORED.items() if word != 3}
    with pytest.raises(MeasureError):
        array_post.flipped_cells(cell_waves(STORED), VDD, partial, [])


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
