import numpy as np
import pytest

import row_post
from waveform import MeasureError

VDD = 1.62
STARTS = [24e-9, 32e-9, 40e-9, 48e-9, 56e-9, 64e-9, 88e-9, 96e-9, 104e-9, 112e-9]


def pulses(time, starts, delay, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start + delay) & (time < start + delay + width)] = VDD
    return level


def row_waves(extracted_names=True, hit_level=0.9, flipped_bit=None):
    time = np.linspace(0, 120e-9, 120001)
    waves = {
        "time": time,
        "v(req)": pulses(time, STARTS, 0, 4e-9),
        "v(stb)": pulses(time, STARTS, 3.6e-9, 0.3e-9),
        "v(nsl_en)": pulses(time, STARTS, 2.4e-9, 1.4e-9),
    }
    match_line = np.zeros_like(time)
    for (label, hit), start in zip(row_post.SEARCHES, STARTS):
        inside = (time >= start + 1e-9) & (time < start + 4e-9)
        if hit:
            match_line[inside] = hit_level * VDD
        else:
            # a miss falls through half supply 0.3 ns after nsl_en
            fall = (time >= start + 1e-9) & (time < start + 2.7e-9)
            match_line[fall] = VDD
    waves["v(ml)"] = match_line
    for bit in range(row_post.BITS):
        stored = (row_post.FINAL >> bit) & 1
        if bit == flipped_bit:
            stored = 1 - stored
        name = f"v(xrow.xbit{bit}_d)" if extracted_names else f"v(xrow.xbit{bit}.d)"
        waves[name] = np.full_like(time, VDD * stored)
    return waves


@pytest.mark.parametrize("extracted_names", [True, False])
def test_a_clean_row_reads_no_error(extracted_names):
    figures, notes = row_post.measure(row_waves(extracted_names), VDD)
    assert figures["wrong_reads"] == 0, notes
    assert figures["hit_low_mv"] == pytest.approx(0.9 * VDD * 1e3)


def test_a_low_hit_counts_every_hit():
    figures, notes = row_post.measure(row_waves(hit_level=0.7), VDD)
    assert figures["wrong_reads"] == 4
    assert all("expected a hit" in note for note in notes)


def test_a_lost_bit_counts_once():
    figures, notes = row_post.measure(row_waves(flipped_bit=15), VDD)
    assert figures["wrong_reads"] == 1
    assert "bit 15" in notes[0]


def test_a_missing_storage_node_fails():
    waves = row_waves()
    del waves["v(xrow.xbit7_d)"]
    with pytest.raises(MeasureError):
        row_post.measure(waves, VDD)


def test_a_short_run_fails():
    waves = {name: values[:60000] for name, values in row_waves().items()}
    with pytest.raises(MeasureError):
        row_post.measure(waves, VDD)
