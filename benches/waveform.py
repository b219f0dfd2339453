"""Waveform reading and timing measures for the bench post scripts."""

import io
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path}: header has no time column")
        rows = handle.read()
        if not rows.strip():
            raise MeasureError(f"{path}: no samples")
        try:
            data = np.loadtxt(io.StringIO(rows), ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        key = f"v({key})"
    if key not in waves:
        raise MeasureError(f"no signal {name}")
    return waves[key]


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} s outside the run")
    return float(np.interp(at, time, values))


def crossing(time, values, level, direction, after=None, before=None):
    """First time the waveform crosses level in direction 'rise' or 'fall', or None."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    stop = len(time) if before is None else int(np.searchsorted(time, before, side="right"))
    start = max(start, 1)
    for index in range(start, stop):
        low, high = values[index - 1], values[index]
        if direction == "rise" and low < level <= high or direction == "fall" and low > level >= high:
            fraction = (level - low) / (high - low)
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return None


def peak(time, values, after, before):
    mask = (time >= after) & (time <= before)
    if not mask.any():
        raise MeasureError(f"no sample between {after:.4g} and {before:.4g} s")
    return float(values[mask].max())


def logic_level(value, vdd, low=0.2, high=0.8):
    """0 or 1 for a settled level, None for one between the thresholds."""
    if value <= low * vdd:
        return 0
    if value >= high * vdd:
        return 1
    return None


def worst(values, pick):
    """The smallest or largest of the measured values, skipping none and failing on none."""
    measured = [value for value in values if value is not None and not math.isnan(value)]
    if not measured:
        raise MeasureError("nothing to pick from")
    return min(measured) if pick == "min" else max(measured)


def integral(time, values, after, before):
    """Integral of values over [after, before], with the ends interpolated."""
    if not time[0] <= after < before <= time[-1]:
        raise MeasureError(f"window {after:.4g} to {before:.4g} s outside the run")
    inside = (time > after) & (time < before)
    points = np.concatenate(([after], time[inside], [before]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def report(figures, notes):
    """Print the notes, then each figure as 'name = number' for the sign-off."""
    for note in notes:
        print(f"note: {note}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def run_post(name, measure):
    """Load the bench's waveforms from its run folder, measure them and report, as a post script's exit code."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, notes = measure(load(folder / f"{name}.dat"), vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{name} post: {error}", file=sys.stderr)
        return 1
    report(figures, notes)
    return 0
