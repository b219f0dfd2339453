import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import program
from lookup_post import ready_faults
from waveform import MeasureError

VDD = 1.8
READY_DELAY = 60e-12


def ready_wave(low_cycles, end):
    """ready low in each listed cycle, moving just after the edges, as the logic drives it."""
    time = np.arange(0, program.edge_time(end + 1), 10e-12)
    ready = np.full_like(time, VDD)
    for cycle in low_cycles:
        low = (time >= program.edge_time(cycle) + READY_DELAY) & (time < program.edge_time(cycle + 1) + READY_DELAY)
        ready[low] = 0.0
    return {"time": time, "v(ready)": ready}


def write_then_searches():
    placed, end = program.expand([("write", 15, 0x1234), ("search", 0x1234, "hit"), ("search", 0x1235, "miss")])
    return placed, end


def test_ready_low_in_the_first_clock_of_a_write_is_no_fault():
    placed, end = write_then_searches()
    write = placed[0]["cycle"]
    assert ready_faults(ready_wave([write], end), VDD, placed) == []


def test_ready_low_one_clock_late_is_one_fault():
    # ready low in the write's second clock, where the next search is presented
    placed, end = write_then_searches()
    write = placed[0]["cycle"]
    faults = ready_faults(ready_wave([write + 1], end), VDD, placed)
    assert faults == [f"hit in cycle {write + 2}"]


def test_every_low_presentation_counts():
    placed, end = write_then_searches()
    cycles = [item["cycle"] - 1 for item in placed]
    assert len(ready_faults(ready_wave(cycles, end), VDD, placed)) == 3


def test_ready_between_levels_is_a_fault():
    placed, end = write_then_searches()
    waves = ready_wave([], end)
    waves["v(ready)"][:] = VDD / 2
    assert len(ready_faults(waves, VDD, placed)) == 3


def test_missing_ready_fails():
    placed, end = write_then_searches()
    waves = ready_wave([], end)
    del waves["v(ready)"]
    with pytest.raises(MeasureError):
        ready_faults(waves, VDD, placed)


def test_run_too_short_for_a_presentation_fails():
    placed, end = write_then_searches()
    waves = ready_wave([], end - 3)
    with pytest.raises(MeasureError):
        ready_faults(waves, VDD, placed)
