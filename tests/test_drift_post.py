import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import drift_post
import program
from waveform import MeasureError, crossing

HIGH = 1.98
LOW = 1.62


def ramp_waves(before, after, start=100e-9, end=200e-9, stop=400e-9):
    time = np.arange(0, stop, 10e-12)
    supply = np.interp(time, [0, start, end, stop], [before, before, after, after])
    return {"time": time, "v(vdd)": supply}


def test_half_supply_crossing_follows_the_search_supply():
    # a line falls linearly from the supply to 0 between 300 and 340 ns after the ramp to 1.62 V;
    # half supply (0.81 V) is reached at 320 ns, while a fixed 0.99 V would read 315.6 ns
    waves = ramp_waves(HIGH, LOW)
    time = waves["time"]
    waves["v(line)"] = np.interp(time, [0, 300e-9, 340e-9, 400e-9], [LOW, LOW, 0, 0])
    scaled = drift_post.per_unit(waves)
    assert crossing(time, scaled["v(line)"], 0.5, "fall") == pytest.approx(320e-9, abs=20e-12)


def test_per_unit_levels_before_and_after_the_ramp():
    waves = ramp_waves(LOW, HIGH)
    waves["v(ready)"] = waves["v(vdd)"].copy()
    scaled = drift_post.per_unit(waves)
    assert np.allclose(scaled["v(ready)"], 1.0)
    assert np.array_equal(scaled["time"], waves["time"])


def test_flat_supply_reads_each_side():
    waves = ramp_waves(HIGH, LOW)
    assert drift_post.flat_supply(waves, 10e-9, 90e-9) == pytest.approx(HIGH, abs=1e-6)
    assert drift_post.flat_supply(waves, 210e-9, 390e-9) == pytest.approx(LOW, abs=1e-6)


def test_a_window_across_the_ramp_fails():
    waves = ramp_waves(LOW, HIGH)
    with pytest.raises(MeasureError):
        drift_post.flat_supply(waves, 50e-9, 250e-9)


def test_missing_supply_fails():
    waves = ramp_waves(HIGH, LOW)
    del waves["v(vdd)"]
    with pytest.raises(MeasureError):
        drift_post.per_unit(waves)


def test_dead_supply_fails():
    waves = ramp_waves(HIGH, 0.0)
    with pytest.raises(MeasureError):
        drift_post.per_unit(waves)


def test_drift_program_ramps_inside_its_clock_stop():
    placed, end, final = program.drift_program()
    start, stop, before, after = program.drift_ramp(placed)
    pause = next(item for item in placed if item["kind"] == "stop")
    assert program.edge_time(pause["cycle"]) < start < stop < program.edge_time(pause["cycle"] + pause["cycles"] - 1)
    assert (before, after) == ("{vcal}", "{vsearch}")
    assert placed[0] is pause
    assert final[15] == program.LOOKUP_WORD ^ 0x8000


def test_a_level_held_through_the_ramp_follows_the_supply():
    points = program.levels([(5e-9, 1)], 0, ramp=(100e-9, 200e-9, "{vcal}", "{vsearch}"))
    assert points == ["0.0000n 0", "5.0000n 0", "5.1000n {vcal}", "100.0000n {vcal}", "200.0000n {vsearch}"]


def test_a_level_moving_during_the_ramp_is_refused():
    with pytest.raises(ValueError):
        program.levels([(150e-9, 1)], 0, ramp=(100e-9, 200e-9, "{vcal}", "{vsearch}"))
