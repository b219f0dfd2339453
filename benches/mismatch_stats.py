"""Spread of the mismatch bench's figures over the samples of one run.

python3 benches/mismatch_stats.py RUN_FOLDER SAMPLES reads every sample's post log under
RUN_FOLDER/spec/mismatch and prints the least, mean and sigma of each analog figure.
"""

import math
import re
import sys
from pathlib import Path

ANALOG = ("margin_ps", "replica_lag_ps", "replica_lag_trip_ps", "boundary_margin_ps", "latency_ns")
COUNTS = ("wrong_flags", "boundary_wrong_flags", "boundary_replica_matches", "flipped_cells")
LINE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class StatsError(Exception):
    pass


def read_figures(text, source):
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if match is None:
            if line.startswith("note:"):
                continue
            raise StatsError(f"{source}: unparsed line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def sample_figures(folder):
    logs = sorted(Path(folder).glob("spec/mismatch/*_sample_*/post.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    return [(path.parent.name, read_figures(path.read_text(), path)) for path in logs]


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return min(values), mean, sigma


def summary(samples, expected):
    if len(samples) != expected:
        raise StatsError(f"{len(samples)} sample logs, expected {expected}")
    lines = [f"samples = {len(samples)}"]
    for name in COUNTS + ANALOG + ("replica_code",):
        missing = [label for label, figures in samples if name not in figures]
        if missing:
            raise StatsError(f"no {name} in {', '.join(missing)}")
    for name in COUNTS:
        lines.append(f"{name}_total = {sum(figures[name] for _, figures in samples):g}")
    for name in ANALOG:
        least, mean, sigma = spread([figures[name] for _, figures in samples])
        lines.append(f"{name}: least {least:.1f}, mean {mean:.1f}, sigma {sigma:.1f}")
    least, mean, sigma = spread([figures["margin_ps"] for _, figures in samples])
    lines.append(f"margin_mean_less_3_sigma_ps = {mean - 3 * sigma:.1f}")
    codes = [int(figures["replica_code"]) for _, figures in samples]
    counts = ", ".join(f"R {code}: {codes.count(code)}" for code in sorted(set(codes)))
    lines.append(f"replica_code: {min(codes)} to {max(codes)} ({counts})")
    worst = min(samples, key=lambda item: item[1]["margin_ps"])
    lines.append(f"least margin in {worst[0]}: " + ", ".join(
        f"{name} {worst[1][name]:g}" for name in ("margin_ps", "replica_lag_ps", "replica_lag_trip_ps", "replica_code")))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: mismatch_stats.py RUN_FOLDER SAMPLES", file=sys.stderr)
        return 2
    try:
        print(summary(sample_figures(argv[1]), int(argv[2])))
    except StatsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
