"""Figures of the supply-drift benches, measured as in the lookup bench at the supply of each search."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import lookup_post  # noqa: E402
import program  # noqa: E402
from waveform import MeasureError, run_post, signal  # noqa: E402

# largest supply movement allowed inside a calibration or search window, in volts
FLAT = 1e-3


def per_unit(waves):
    """Every voltage divided by the supply at its instant.

    The lookup measures then read logic levels and half-supply crossings at whatever supply a search
    runs, with vdd = 1."""
    supply = signal(waves, "vdd")
    if np.any(supply <= 0):
        raise MeasureError("supply not positive")
    return {name: values if name == "time" else values / supply for name, values in waves.items()}


def flat_supply(waves, after, before):
    """Mean supply over a window in which it must not move."""
    time, supply = waves["time"], signal(waves, "vdd")
    inside = (time >= after) & (time <= before)
    if not inside.any():
        raise MeasureError(f"no sample between {after:.4g} and {before:.4g} s")
    if np.ptp(supply[inside]) > FLAT:
        raise MeasureError(f"supply moves by {np.ptp(supply[inside]) * 1e3:.1f} mV between {after:.4g} and {before:.4g} s")
    return float(supply[inside].mean())


def measure(waves, placed, final, forced_code=False):
    stops = [item for item in placed if item["kind"] == "stop"]
    if len(stops) != 1:
        raise MeasureError("the program needs exactly one clock stop for the ramp")
    stop = stops[0]
    resume = stop["cycle"] + stop["cycles"]

    # the two supplies
    figures = {
        "supply_calibration_v": flat_supply(waves, program.RESET_RELEASE, program.edge_time(stop["cycle"])),
        "supply_search_v": flat_supply(waves, program.edge_time(resume - 1), waves["time"][-1]),
    }

    # lookup measures at the search supply
    scaled = per_unit(waves)
    found, notes = lookup_post.measure(scaled, 1.0, placed, final, column=False, forced_code=forced_code)
    # the calibration probes ran at the other supply, so their margin and replica figures say nothing here,
    # and the levels are fractions of the supply, not millivolts
    for name in ("margin_mid_ps", "replica_crossing_ps", "replica_lag_ps", "replica_lag_trip_ps",
                 "rml_at_precharge_end_mv", "ml_at_precharge_end_mv"):
        found.pop(name, None)
    figures.update(found)
    return figures, notes


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: drift_post.py BENCH")
    placed, _, final = program.drift_program()
    # the temperature-drift searches run with the code of the other temperature, set by a bench wrapper
    forced = sys.argv[1] == "drift_temperature"
    sys.exit(run_post(sys.argv[1], lambda waves, vdd: measure(waves, placed, final, forced)))
