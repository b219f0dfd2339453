"""Command of the sign-off's model bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveform import MeasureError, crossing, integral, load, logic_level, signal, value_at, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
WORDS = 16
PERIOD = 8e-9
WORD = 0xb3a2

# timing deck: 32 requests from 2 ns, two at each code from 15 down to 0, the second one measured
TIMING_FIRST = 2e-9
TIMING_CODES = [CODES - 1 - k // 2 for k in range(2 * CODES)]
# energy windows open 1 ns ahead of a request, after the code change 1.5 ns ahead of it
ENERGY_LEAD = 1e-9

# rows deck: a write from 2 ns, then four searches
ROWS_WRITE = (1.5e-9, 17e-9)
ROWS_SEARCHES = [(18e-9, "hit"), (26e-9, "miss15"), (34e-9, "energizer"), (42e-9, "hit_after_energizer")]
IDLE_WINDOW = 200e-9

# macro counts that scale each rail's idle current of the rows deck
STANDBY_COUNTS = {"word": 16, "replica": 1, "esl": 1, "nsl": 1, "bl": 1, "wl": 16, "ctrl": 1, "timing": 1, "flag": 1}

# flag deck: strobe offsets from the half-supply crossing, searched by bisection
FLAG_LATE = 3.9e-9
FLAG_RANGE = (-400e-12, 200e-12)
FLAG_STEPS = 6
# a trial ends this long after the tap, once the strobe has passed and the latch has settled
FLAG_SETTLE = 1e-9

# whole search: two hits and a bit-15 miss
SEARCH_REQUESTS = (2e-9, 10e-9, 18e-9)
SEARCH_SETTLE = 100e-12

LOG_FAULTS = re.compile(r"error|singular matrix|stepping failed|timestep too small|aborted", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def energy_fj(waves, rail, vdd, after, before):
    """Energy drawn from a rail's source over a window, in fJ."""
    time = waves["time"]
    before = min(before, float(time[-1]))
    return -integral(time, signal(waves, f"i(vrail_{rail})"), after, before) * vdd * 1e15


def required(value, what):
    if value is None:
        raise MeasureError(f"no {what}")
    return value


def code_at(waves, vdd, at):
    code = 0
    for bit in range(4):
        level = logic_level(value_at(waves["time"], signal(waves, f"code{bit}"), at), vdd)
        if level is None:
            raise MeasureError(f"code{bit} between levels at {at * 1e9:.2f} ns")
        code |= level << bit
    return code


def timing_figures(waves, vdd):
    """Per code: strobe delay from nsl_en, strobe to done and timing-rail energy, with req to nsl_en and the flag clear."""
    time = waves["time"]
    half = vdd / 2
    strobe, ending, timing = [None] * CODES, [None] * CODES, [None] * CODES
    nsl, clear = [], []
    for index, code in enumerate(TIMING_CODES):
        start = TIMING_FIRST + index * PERIOD
        end = start + PERIOD
        request = required(crossing(time, signal(waves, "req"), half, "rise", after=start - 0.5e-9, before=start + 1e-9),
                           f"request {index}")
        applied = code_at(waves, vdd, request + 1e-9)
        if applied != code:
            raise MeasureError(f"request {index} ran at code {applied}, expected {code}")
        enable = required(crossing(time, signal(waves, "nsl_en"), half, "rise", after=request, before=end),
                          f"nsl_en in request {index}")
        fired = required(crossing(time, signal(waves, "stb"), half, "rise", after=request, before=end),
                         f"strobe in request {index}")
        done = required(crossing(time, signal(waves, "done"), half, "rise", after=request, before=end),
                        f"done in request {index}")
        if index % 2 == 0:
            continue
        # the flag set by the search before is cleared by this one's dis
        cleared = crossing(time, signal(waves, "match16"), half, "fall", after=request, before=fired)
        clear.append(required(cleared, f"flag clear in request {index}") - request)
        nsl.append(enable - request)
        strobe[code] = fired - enable
        ending[code] = done - fired
        timing[code] = energy_fj(waves, "timing", vdd, start - ENERGY_LEAD, end - ENERGY_LEAD)
    return {
        "t_nsl": worst(nsl, "max"),
        "t_strobe": strobe,
        "t_done": ending,
        "t_clear": worst(clear, "max"),
        "e_timing": timing,
    }


def rows_figures(waves, idle, vdd):
    """Word-row and replica crossings, the write, flag delay and the energies of one search and one write."""
    time = waves["time"]
    half = vdd / 2
    figures = {}

    # write of WORD over its complement
    write = required(crossing(time, signal(waves, "we"), half, "rise", after=ROWS_WRITE[0], before=ROWS_WRITE[1]),
                     "we in the write")
    flips = []
    for bit in range(WORDS):
        direction = "rise" if (WORD >> bit) & 1 else "fall"
        flips.append(required(crossing(time, signal(waves, f"xword15.xbit{bit}_d"), half, direction, after=write,
                                       before=ROWS_WRITE[1]), f"flip of bit {bit}"))
    figures["t_write"] = worst(flips, "max") - write
    figures["e_write"] = sum(energy_fj(waves, rail, vdd, *ROWS_WRITE) for rail in STANDBY_COUNTS)

    # searches
    replica, flag, energies = [], [], {}
    for start, kind in ROWS_SEARCHES:
        end = start + PERIOD
        request = required(crossing(time, signal(waves, "req"), half, "rise", after=start - 0.5e-9, before=start + 1e-9),
                           f"request of the {kind} search")
        enable = required(crossing(time, signal(waves, "nsl_en"), half, "rise", after=request, before=end),
                          f"nsl_en in the {kind} search")
        fired = required(crossing(time, signal(waves, "stb"), half, "rise", after=request, before=end),
                         f"strobe in the {kind} search")
        replica.append(required(crossing(time, signal(waves, "rml"), half, "fall", after=enable, before=end),
                                f"replica crossing in the {kind} search") - enable)
        expected = 1 if kind.startswith("hit") else 0
        sample = min(end - ENERGY_LEAD - 0.1e-9, float(time[-1]))
        if logic_level(value_at(time, signal(waves, "match15"), sample), vdd) != expected:
            raise MeasureError(f"match15 does not read {expected} after the {kind} search")
        if expected:
            flag.append(required(crossing(time, signal(waves, "match15"), half, "rise", after=fired, before=end),
                                 f"flag in the {kind} search") - fired)
        if kind == "miss15":
            figures["t_miss"] = required(crossing(time, signal(waves, "ml15"), half, "fall", after=enable, before=fired
                                                  + 2e-9), "bit-15 miss crossing") - enable
        energies[kind] = {rail: energy_fj(waves, rail, vdd, start - ENERGY_LEAD, end - ENERGY_LEAD)
                          for rail in STANDBY_COUNTS}
    figures["t_replica"] = worst(replica, "min")
    figures["t_flag"] = worst(flag, "max")
    kinds = [kind for _, kind in ROWS_SEARCHES]
    figures["e_ctrl"] = float(np.mean([energies[kind]["ctrl"] for kind in kinds]))
    figures["e_nsl"] = float(np.mean([energies[kind]["nsl"] for kind in kinds]))
    figures["e_flag"] = energies["energizer"]["flag"]
    figures["e_ml"] = float(np.mean([energies["miss15"]["word"], energies["hit_after_energizer"]["word"]]))
    # each energizer bit changes once each way over the last two searches
    figures["e_esl"] = (energies["energizer"]["esl"] + energies["hit_after_energizer"]["esl"]
                        - 2 * energies["miss15"]["esl"]) / 6

    # idle, every rail scaled by the count of its blocks in the macro
    # This is an estimate from the blocks; the standby bench on the full array gives the row's figure.
    idle_time = idle["time"]
    if idle_time[-1] - idle_time[0] < IDLE_WINDOW:
        raise MeasureError("idle run shorter than its window")
    window = idle_time >= idle_time[-1] - IDLE_WINDOW
    for name in ("v(req)", "v(we)"):
        if np.max(signal(idle, name)) > 0.1 * vdd:
            raise MeasureError(f"{name} moved in the idle run")
    figures["i_standby"] = sum(count * -float(np.mean(signal(idle, f"i(vrail_{rail})")[window]))
                               for rail, count in STANDBY_COUNTS.items())
    return figures


def bisect_strobe(trial, late, low, high, steps):
    """Least strobe offset from the match line's half-supply crossing at which the latch reads a miss.

    trial(strobe_at) returns the strobe's offset from the crossing and whether the latch read a miss.
    The strobe is placed at `late` first, then `steps` times by bisection between the offsets low and
    high; the answer is the smallest offset read as a miss, which needs a match read below it."""
    offset, miss = trial(late)
    if not miss:
        raise MeasureError(f"the latch reads a match with the strobe {offset * 1e12:.0f} ps after the crossing")
    lag = late - offset
    below, above = lag + low, lag + high
    read_miss, read_match = [], []
    for _ in range(steps):
        middle = (below + above) / 2
        offset, miss = trial(middle)
        if miss:
            above = middle
            read_miss.append(offset)
        else:
            below = middle
            read_match.append(offset)
    if not read_miss or not read_match:
        raise MeasureError("the latch boundary lies outside the searched offsets")
    return min(read_miss), max(read_match)


def flag_trial(waves, vdd):
    """Offset of the strobe from the match line's half-supply crossing, and whether the latch read a miss."""
    time = waves["time"]
    half = vdd / 2
    enable = required(crossing(time, signal(waves, "nsl_en"), half, "rise"), "nsl_en in the flag deck")
    fall = required(crossing(time, signal(waves, "ml"), half, "fall", after=enable), "match-line crossing")
    fired = required(crossing(time, signal(waves, "stb"), half, "rise"), "strobe in the flag deck")
    level = logic_level(value_at(time, signal(waves, "match"), float(time[-1])), vdd)
    return fired - fall, level == 0


def search_figures(waves, vdd, code):
    """Latency of the second hit, and the strobe margin of the bit-15 miss after it."""
    time = waves["time"]
    half = vdd / 2
    requests = [required(crossing(time, signal(waves, "req"), half, "rise", after=start - 0.5e-9, before=start + 1e-9),
                         f"request at {start * 1e9:.0f} ns") for start in SEARCH_REQUESTS]
    applied = code_at(waves, vdd, requests[0])
    if applied != code:
        raise MeasureError(f"the whole search ran at code {applied}, expected {code}")
    ends = list(SEARCH_REQUESTS[1:]) + [SEARCH_REQUESTS[-1] + PERIOD]
    wrong = 0
    for start, end, expected in zip(SEARCH_REQUESTS, ends, (1, 1, 0)):
        sample = min(end - SEARCH_SETTLE, float(time[-1]))
        if logic_level(value_at(time, signal(waves, "match15"), sample), vdd) != expected:
            wrong += 1
        if logic_level(value_at(time, signal(waves, "rflag"), sample), vdd) != 0:
            wrong += 1
    hit, miss = requests[1], requests[2]
    flag = required(crossing(time, signal(waves, "match15"), half, "rise", after=hit, before=ends[1]), "flag of the hit")
    enable = required(crossing(time, signal(waves, "xcore.xperiphery.nsl_en"), half, "rise", after=hit, before=ends[1]),
                      "nsl_en of the hit")
    fired = required(crossing(time, signal(waves, "xcore.xperiphery.stb"), half, "rise", after=hit, before=ends[1]),
                     "strobe of the hit")
    evaluate = required(crossing(time, signal(waves, "xcore.pre_b"), half, "rise", after=miss, before=ends[2]),
                        "end of precharge in the miss")
    fall = required(crossing(time, signal(waves, "xcore.ml15"), half, "fall", after=evaluate, before=ends[2]),
                    "bit-15 miss crossing")
    strobe = required(crossing(time, signal(waves, "xcore.xperiphery.stb"), half, "rise", after=miss, before=ends[2]),
                      "strobe of the miss")
    miss_enable = required(crossing(time, signal(waves, "xcore.xperiphery.nsl_en"), half, "rise", after=miss,
                                    before=ends[2]), "nsl_en of the miss")
    return {
        "latency": flag - hit,
        "t_nsl": enable - hit,
        "t_strobe": fired - enable,
        "t_flag": flag - fired,
        "t_miss": fall - miss_enable,
        "margin": strobe - fall,
        "wrong_flags": wrong,
    }


def steps(strobe):
    """Smallest and largest step between neighbouring codes."""
    if len(strobe) != CODES or any(value is None or not math.isfinite(value) for value in strobe):
        raise MeasureError("strobe delay missing at a code")
    differences = np.diff(np.asarray(strobe, dtype=float))
    return float(differences.min()), float(differences.max())


def parameters(timing, rows, resolve):
    """The model's parameter set, times in ps, energies in fJ and current in nA."""
    ending = worst(timing["t_done"], "max")
    values = {
        "t_clear_ps": timing["t_clear"] * 1e12,
        "t_nsl_ps": timing["t_nsl"] * 1e12,
        "t_flag_ps": rows["t_flag"] * 1e12,
        "t_miss_ps": rows["t_miss"] * 1e12,
        "t_replica_ps": rows["t_replica"] * 1e12,
        "t_resolve_ps": resolve * 1e12,
        "t_done_ps": ending * 1e12,
        "t_write_ps": rows["t_write"] * 1e12,
        "e_fixed_fj": rows["e_ctrl"] + rows["e_nsl"] + rows["e_flag"],
        "e_esl_fj": rows["e_esl"],
        "e_ml_fj": rows["e_ml"],
        "e_write_fj": rows["e_write"],
        "i_standby_na": rows["i_standby"] * 1e9,
    }
    for code in range(CODES):
        values[f"t_strobe_ps_{code}"] = timing["t_strobe"][code] * 1e12
        values[f"e_timing_fj_{code}"] = timing["e_timing"][code]
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not a number")
    if values["t_done_ps"] <= 0:
        raise MeasureError(f"done comes {-values['t_done_ps']:.0f} ps before the strobe")
    return values


def write_parameters(path, heading, values):
    lines = [f"# {heading}", "# i_standby_na is an estimate from the blocks' idle currents, not the standby bench's figure"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def read_figures(text, names):
    """The 'name = number' lines of a run's output, every name required."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing from the output: " + ", ".join(missing))
    return found


def compose(source, folder, header, netlist):
    """The deck with the corner's models and the cells that signoff supplies, ready to run in folder."""
    source = Path(source)
    lines = source.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise MeasureError(f"{source.name} does not start with a title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    path = Path(folder) / source.name
    path.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return path


def start_ngspice(deck):
    log = deck.with_suffix(".log").open("w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT), log


def finish_ngspice(deck, process, log):
    status = process.wait()
    log.close()
    text = deck.with_suffix(".log").read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{deck.name}: ngspice exited with {status}")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise MeasureError(f"{deck.name}: {faults[0]}")


def run_ngspice(deck):
    finish_ngspice(deck, *start_ngspice(deck))


def run_model(folder, params):
    binary = folder / "cam_model_tb.vvp"
    sources = [ROOT / "model" / "cam_model_tb.sv", ROOT / "model" / "cam_model.sv", ROOT / "rtl" / "cam_ctrl.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("iverilog: " + (compiled.stderr or compiled.stdout).strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True,
                            cwd=folder)
    (folder / "cam_model_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("vvp: " + (result.stderr or result.stdout).strip().splitlines()[-1])
    return read_figures(result.stdout, ["code", "cal_fail", "searches", "latency_ps", "energy_fj", "ml_energy_fj",
                                        "wrong_flags"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    notes = []

    # block decks: timing on one core, rows and then the flag latch on another
    decks = {name: compose(ROOT / "benches" / f"{name}.sp", folder, header, netlist)
             for name in ("model_timing", "model_rows", "model_flag", "model_search")}
    timing_run = start_ngspice(decks["model_timing"])
    try:
        run_ngspice(decks["model_rows"])

        def trial(strobe_at):
            (folder / "model_flag_trial.sp").write_text(
                f".param strobe_at={strobe_at:.6e} stop_at={strobe_at + FLAG_SETTLE:.6e}\n")
            run_ngspice(decks["model_flag"])
            return flag_trial(load(folder / "model_flag.dat"), vdd)

        resolve, resolved_below = bisect_strobe(trial, FLAG_LATE, *FLAG_RANGE, FLAG_STEPS)
    finally:
        finish_ngspice(decks["model_timing"], *timing_run)

    timing = timing_figures(load(folder / "model_timing.dat"), vdd)
    rows = rows_figures(load(folder / "model_rows.dat"), load(folder / "model_rows_idle.dat"), vdd)
    values = parameters(timing, rows, resolve)
    heading = (f"corner {corner}, {vdd:g} V, {temp:g} C, from benches/model_timing.sp, benches/model_rows.sp "
               f"and benches/model_flag.sp")
    params = folder / "cam_model.params"
    write_parameters(params, heading, values)
    with (folder / "model_strobe.csv").open("w") as table:
        table.write("code,strobe_ps,timing_energy_fj\n")
        for code in range(CODES):
            table.write(f"{code},{values[f't_strobe_ps_{code}']:.2f},{values[f'e_timing_fj_{code}']:.2f}\n")

    # the model, calibrated by cam_ctrl
    model = run_model(folder, params)
    if model["cal_fail"] != 0:
        raise MeasureError("the model's calibration failed")
    code = int(model["code"])

    # one whole search on transistors at the model's code
    (folder / "model_code.sp").write_text(
        ".param " + " ".join(f"code_bit{bit}={(code >> bit) & 1}" for bit in range(4)) + "\n")
    run_ngspice(decks["model_search"])
    search = search_figures(load(folder / "model_search.dat"), vdd, code)

    low, high = steps(timing["t_strobe"])
    latency = model["latency_ps"] * 1e-12
    figures = {
        "latency_error_pct": abs(latency - search["latency"]) / search["latency"] * 100,
        "ml_energy_pct": model["ml_energy_fj"] / (17 * values["e_ml_fj"]) * 100,
        "latency_ns": latency * 1e9,
        "energy_pj": model["energy_fj"] * 1e-3,
        "transistor_latency_ns": search["latency"] * 1e9,
        "code": code,
        "step_min_ps": low * 1e12,
        "step_max_ps": high * 1e12,
        "wrong_flags": int(model["wrong_flags"]),
        "margin_ps": search["margin"] * 1e12,
        "resolve_ps": resolve * 1e12,
        "transistor_wrong_flags": search["wrong_flags"],
    }
    notes.append(f"latch boundary between {resolved_below * 1e12:.1f} ps (match) and {resolve * 1e12:.1f} ps (miss)")
    notes.append("whole search against the blocks, ps: " + ", ".join(
        f"{name} {search[key] * 1e12:.1f} / {value:.1f}" for name, key, value in (
            ("req to nsl_en", "t_nsl", values["t_nsl_ps"]),
            ("nsl_en to stb", "t_strobe", values[f"t_strobe_ps_{code}"]),
            ("stb to flag", "t_flag", values["t_flag_ps"]),
            ("nsl_en to bit-15 miss", "t_miss", values["t_miss_ps"]))))
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
