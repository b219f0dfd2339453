"""Datasheet curves, drawn from the figures and waveforms of a sign-off run.

    python3 doc/plots.py [RUN] [OUT]

RUN is the output folder of `signoff run signoff/towline_cam.toml` (build/signoff/towline_cam by
default), OUT the folder for the PNG files (doc). A missing run folder or figure is an error.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import program  # noqa: E402
from waveform import load, signal  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")
SIZE = (5.0, 3.0)
DPI = 110


def figures(path):
    """name = number lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, name, where):
    if name not in found:
        raise SystemExit(f"{where}: no figure {name}")
    return found[name]


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def row_values(rows, name):
    picked = {row["where"]: float(row["value"]) for row in rows if row["row"] == name}
    if not picked:
        raise SystemExit(f"values.csv: no row {name}")
    return picked


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)


# hit and single miss
def search_waveforms(run, out):
    folder = run / "spec" / "lookup" / "tt"
    waves = load(folder / "lookup.dat")
    placed, _, _ = program.PROGRAMS["lookup"]()
    cycles = {item["label"]: item["cycle"] for item in placed if item["kind"] == "search"}
    start = program.edge_time(cycles["hit_after_energizer_miss"]) - 0.5e-9
    stop = program.edge_time(cycles["miss_bit15_after_hit"] + 1)
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in [("req", "req"), ("xcore.ml15", "ml15"), ("xcore.rml", "replica ml"),
                        ("xcore.xperiphery.stb", "stb"), ("match15", "match15")]:
        axis.plot((time[window] - start) * 1e9, signal(waves, name)[window], label=label, linewidth=1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("hit, then bit-15 single miss (lookup, tt, extracted rows)", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="upper right")
    save(figure, out, "search_waveforms.png")


# strobe margin over corners and mismatch samples
def margins(run, out):
    corners = row_values(values(run), "strobe_margin")
    samples = []
    for folder in sorted((run / "spec" / "mismatch").glob("*sample_*")):
        samples.append(need(figures(folder / "post.log"), "margin_ps", folder))
    if not samples:
        raise SystemExit("no mismatch samples")
    figure, axis = plt.subplots(figsize=SIZE)
    names = [corner for corner in CORNERS if corner in corners]
    axis.bar(names, [corners[name] for name in names], color="tab:blue", label="corners")
    axis.scatter(["ss 85 C"] * len(samples), samples, color="tab:orange", zorder=3, label="mismatch samples")
    for limit in (150, 800):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylabel("strobe margin (ps)")
    axis.set_title("strobe margin after calibration (lookup and mismatch, extracted rows)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "margin.png")


# energy per supply group
def energy(run, out):
    folder = run / "spec" / "array" / "tt"
    found = figures(folder / "post.log")
    groups = ["array", "esl", "nsl", "write", "ctrl", "timing", "flag", "logic"]
    parts = [need(found, f"energy_{group}_pj", folder) for group in groups]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(groups, parts, color=["tab:green"] * 7 + ["tab:purple"])
    axis.set_ylabel("pJ per search")
    axis.set_title(f"energy per random search at tt, macro {need(found, 'energy_macro_pj', folder):.2f} pJ "
                   "(array bench)", fontsize=9)
    save(figure, out, "energy.png")


# strobe delay against code
def strobe_delay(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("ss", "tt", "ff"):
        path = run / "spec" / "model" / corner / "model_strobe.csv"
        if not path.is_file():
            raise SystemExit(f"{path}: missing")
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 16:
            raise SystemExit(f"{path}: {len(rows)} codes, expected 16")
        axis.plot([int(row["code"]) for row in rows], [float(row["strobe_ps"]) / 1e3 for row in rows],
                  marker="o", markersize=3, linewidth=1, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("nsl_en to stb (ns)")
    axis.set_title("strobe delay against code (model bench, timing deck, schematic)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "strobe_delay.png")


# model latency against one search on transistors
def model_latency(run, out):
    model, transistors = [], []
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        found = figures(folder / "command.log")
        model.append(need(found, "latency_ns", folder))
        transistors.append(need(found, "transistor_latency_ns", folder))
    figure, axis = plt.subplots(figsize=SIZE)
    places = range(len(CORNERS))
    axis.bar([x - 0.2 for x in places], transistors, width=0.4, label="transistors, extracted rows")
    axis.bar([x + 0.2 for x in places], model, width=0.4, label="model")
    axis.set_xticks(list(places), CORNERS)
    axis.set_ylabel("latency (ns)")
    axis.set_title("latency at the model's code (model bench)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, out, "model_latency.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "towline_cam"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    if not run.is_dir():
        raise SystemExit(f"{run}: no sign-off run folder")
    out.mkdir(parents=True, exist_ok=True)
    search_waveforms(run, out)
    margins(run, out)
    energy(run, out)
    strobe_delay(run, out)
    model_latency(run, out)


if __name__ == "__main__":
    main(sys.argv)
