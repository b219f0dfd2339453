import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_bench
from waveform import MeasureError

VDD = 1.8
EDGE = 20e-12
CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def level(time, rises, falls=()):
    """A logic signal with 20 ps ramps, crossing half supply at each given time."""
    value = np.zeros_like(time)
    for at in rises:
        value += np.clip((time - at) / EDGE + 0.5, 0, 1)
    for at in falls:
        value -= np.clip((time - at) / EDGE + 0.5, 0, 1)
    return np.clip(value, 0, 1) * VDD


def drawn(time, windows):
    """A rail's source current that delivers the given energy (fJ) over 1 ns from each start."""
    current = np.zeros_like(time)
    for start, energy in windows:
        current[(time >= start) & (time < start + 1e-9)] -= energy * 1e-15 / VDD / 1e-9
    return current


# timing deck
T_NSL, T_CLEAR, T_DONE, T_FLAG = 1.4e-9, 0.5e-9, 0.6e-9, 0.2e-9
STEPS_PS = [110, 104, 112, 109, 118, 111, 107, 115, 113, 106, 119, 108, 114, 117, 105]
STROBE = np.concatenate(([-100e-12], -100e-12 + np.cumsum(STEPS_PS) * 1e-12))


def timing_waves(codes=model_bench.TIMING_CODES, drop_strobe=None):
    time = np.arange(0, 258e-9, 5e-12)
    waves = {"time": time}
    requests = [model_bench.TIMING_FIRST + index * model_bench.PERIOD + 0.15e-9 for index in range(len(codes))]
    enables = [request + T_NSL for request in requests]
    strobes = [enable + STROBE[code] for enable, code in zip(enables, codes)]
    dones = [strobe + T_DONE for strobe in strobes]
    waves["v(req)"] = level(time, requests, [request + 4e-9 for request in requests])
    waves["v(nsl_en)"] = level(time, enables, [done + 0.2e-9 for done in dones])
    kept = [strobe for index, strobe in enumerate(strobes) if index != drop_strobe]
    waves["v(stb)"] = level(time, kept, [strobe + 0.3e-9 for strobe in kept])
    waves["v(done)"] = level(time, dones, [done + 0.3e-9 for done in dones])
    waves["v(match16)"] = level(time, [strobe + T_FLAG for strobe in strobes],
                                [request + T_CLEAR for request in requests[1:]])
    for bit in range(4):
        changes = [model_bench.TIMING_FIRST + index * model_bench.PERIOD - 1.5e-9 for index in range(len(codes))]
        rises = [at for index, at in enumerate(changes) if (codes[index] >> bit) & 1
                 and (index == 0 or not (codes[index - 1] >> bit) & 1)]
        falls = [at for index, at in enumerate(changes) if index and not (codes[index] >> bit) & 1
                 and (codes[index - 1] >> bit) & 1]
        if (codes[0] >> bit) & 1:
            rises = [-1e-9] + rises[1:]
        waves[f"v(code{bit})"] = level(time, rises, falls)
    waves["i(vrail_timing)"] = drawn(time, [(request + 1e-9, 100 + 10 * code) for request, code in zip(requests, codes)])
    return waves


def test_timing_figures_known_answer():
    figures = model_bench.timing_figures(timing_waves(), VDD)
    assert figures["t_nsl"] == pytest.approx(T_NSL, abs=1e-12)
    assert figures["t_clear"] == pytest.approx(T_CLEAR, abs=1e-12)
    for code in range(model_bench.CODES):
        assert figures["t_strobe"][code] == pytest.approx(STROBE[code], abs=1e-12)
        assert figures["t_done"][code] == pytest.approx(T_DONE, abs=1e-12)
        assert figures["e_timing"][code] == pytest.approx(100 + 10 * code, rel=1e-2)


def test_timing_figures_reject_a_wrong_code():
    codes = list(model_bench.TIMING_CODES)
    codes[7] = codes[7] - 1
    with pytest.raises(MeasureError, match="code"):
        model_bench.timing_figures(timing_waves(codes), VDD)


def test_timing_figures_reject_a_missing_strobe():
    with pytest.raises(MeasureError, match="strobe"):
        model_bench.timing_figures(timing_waves(drop_strobe=9), VDD)


def test_energy_sign_and_window():
    time = np.arange(0, 10e-9, 1e-12)
    waves = {"time": time, "i(vrail_ctrl)": drawn(time, [(2e-9, 500)])}
    assert model_bench.energy_fj(waves, "ctrl", VDD, 1e-9, 4e-9) == pytest.approx(500, rel=1e-2)
    assert model_bench.energy_fj(waves, "ctrl", VDD, 2.5e-9, 4e-9) == pytest.approx(250, rel=1e-2)
    waves["i(vrail_ctrl)"] = -waves["i(vrail_ctrl)"]
    assert model_bench.energy_fj(waves, "ctrl", VDD, 1e-9, 4e-9) == pytest.approx(-500, rel=1e-2)


# rows deck
ROW_ENERGY = {
    "hit": {"word": 110, "esl": 30, "ctrl": 1000, "nsl": 1200, "flag": 20},
    "miss15": {"word": 120, "esl": 30, "ctrl": 1010, "nsl": 1210, "flag": 20},
    "energizer": {"word": -5, "esl": 900, "ctrl": 1020, "nsl": 1220, "flag": 4},
    "hit_after_energizer": {"word": 140, "esl": 600, "ctrl": 1030, "nsl": 1230, "flag": 20},
}


def rows_waves(hit_level=1.0):
    time = np.arange(0, 50e-9, 5e-12)
    waves = {"time": time}
    write = 6.15e-9
    waves["v(we)"] = level(time, [write], [14.15e-9])
    for bit in range(model_bench.WORDS):
        flip = write + 0.5e-9 + bit * 10e-12
        if (model_bench.WORD >> bit) & 1:
            waves[f"v(xword15.xbit{bit}_d)"] = level(time, [flip])
        else:
            waves[f"v(xword15.xbit{bit}_d)"] = level(time, [-1e-9], [flip])
    requests = [start + 0.15e-9 for start, _ in model_bench.ROWS_SEARCHES]
    enables = [request + 1.4e-9 for request in requests]
    strobes = [enable + 0.9e-9 for enable in enables]
    waves["v(req)"] = level(time, requests, [request + 4e-9 for request in requests])
    waves["v(nsl_en)"] = level(time, enables, [enable + 1.5e-9 for enable in enables])
    waves["v(stb)"] = level(time, strobes, [strobe + 0.3e-9 for strobe in strobes])
    waves["v(rml)"] = level(time, [enable - 0.5e-9 for enable in enables],
                            [enable + 0.7e-9 + index * 10e-12 for index, enable in enumerate(enables)])
    miss = [index for index, (_, kind) in enumerate(model_bench.ROWS_SEARCHES) if kind == "miss15"][0]
    waves["v(ml15)"] = level(time, [enables[miss] - 0.5e-9], [enables[miss] + 0.55e-9])
    hits = [index for index, (_, kind) in enumerate(model_bench.ROWS_SEARCHES) if kind.startswith("hit")]
    waves["v(match15)"] = level(time, [strobes[index] + 0.2e-9 for index in hits],
                                [requests[index + 1] + 0.5e-9 for index in hits if index + 1 < len(requests)])
    waves["v(match15)"] *= hit_level
    waves["v(rflag)"] = np.zeros_like(time)
    for rail in model_bench.STANDBY_COUNTS:
        windows = [(request + 1e-9, ROW_ENERGY[kind].get(rail, 0)) for request, (_, kind)
                   in zip(requests, model_bench.ROWS_SEARCHES)]
        if rail == "bl":
            windows.append((6.5e-9, 2000))
        waves[f"i(vrail_{rail})"] = drawn(time, windows)
    return waves


def idle_waves(moved=False):
    time = np.arange(0, 2e-6, 10e-9)
    waves = {"time": time, "v(req)": np.zeros_like(time), "v(we)": np.zeros_like(time)}
    for rail in model_bench.STANDBY_COUNTS:
        waves[f"i(vrail_{rail})"] = np.full_like(time, -1e-9)
    if moved:
        waves["v(req)"][100] = VDD
    return waves


def test_rows_figures_known_answer():
    figures = model_bench.rows_figures(rows_waves(), idle_waves(), VDD)
    assert figures["t_write"] == pytest.approx(0.65e-9, abs=1e-12)
    assert figures["t_miss"] == pytest.approx(0.55e-9, abs=1e-12)
    assert figures["t_replica"] == pytest.approx(0.7e-9, abs=1e-12)
    assert figures["t_flag"] == pytest.approx(0.2e-9, abs=1e-12)
    assert figures["e_ml"] == pytest.approx(130, rel=1e-2)
    assert figures["e_esl"] == pytest.approx((900 + 600 - 60) / 6, rel=1e-2)
    assert figures["e_ctrl"] == pytest.approx(1015, rel=1e-2)
    assert figures["e_nsl"] == pytest.approx(1215, rel=1e-2)
    assert figures["e_flag"] == pytest.approx(4, rel=1e-2)
    assert figures["e_write"] == pytest.approx(2000, rel=1e-2)
    assert figures["i_standby"] == pytest.approx(sum(model_bench.STANDBY_COUNTS.values()) * 1e-9, rel=1e-6)


def test_rows_figures_reject_a_weak_hit():
    with pytest.raises(MeasureError, match="match15"):
        model_bench.rows_figures(rows_waves(hit_level=0.5), idle_waves(), VDD)


def test_rows_figures_reject_a_request_in_the_idle_run():
    with pytest.raises(MeasureError, match="idle"):
        model_bench.rows_figures(rows_waves(), idle_waves(moved=True), VDD)


# flag latch
def flag_waves(strobe, end_level):
    time = np.arange(0, 3e-9, 2e-12)
    match = level(time, [strobe + 0.2e-9]) * end_level
    return {"time": time, "v(nsl_en)": level(time, [1e-9]), "v(ml)": level(time, [0.2e-9], [1.5e-9]),
            "v(stb)": level(time, [strobe], [strobe + 0.3e-9]), "v(match)": match}


@pytest.mark.parametrize("end_level, miss", [(0.0, True), (1.0, False), (0.5, False)])
def test_flag_trial_offset_and_reading(end_level, miss):
    offset, read = model_bench.flag_trial(flag_waves(1.3e-9, end_level), VDD)
    assert offset == pytest.approx(-0.2e-9, abs=1e-12)
    assert read is miss


def latch(boundary, crossing=3.0e-9, lag=0.4e-9):
    runs = []

    def trial(strobe_at):
        offset = strobe_at + lag - crossing
        runs.append(offset)
        return offset, offset >= boundary

    return trial, runs


def test_bisection_finds_the_boundary():
    trial, runs = latch(-200e-12)
    miss, match = model_bench.bisect_strobe(trial, 3.9e-9, -400e-12, 200e-12, 6)
    assert len(runs) == 7
    assert match < -200e-12 <= miss
    assert miss - match <= 600e-12 / 2 ** 6 + 1e-15


@pytest.mark.parametrize("boundary", [-500e-12, 300e-12])
def test_bisection_fails_outside_its_range(boundary):
    trial, _ = latch(boundary)
    with pytest.raises(MeasureError, match="outside"):
        model_bench.bisect_strobe(trial, 3.9e-9, -400e-12, 200e-12, 6)


def test_bisection_fails_when_a_late_strobe_reads_a_match():
    trial, _ = latch(2e-9)
    with pytest.raises(MeasureError, match="match"):
        model_bench.bisect_strobe(trial, 3.9e-9, -400e-12, 200e-12, 6)


# whole search
SEARCH_CODE = 6


def search_waves(miss_reads=0):
    time = np.arange(0, 26e-9, 5e-12)
    requests = [start + 0.15e-9 for start in model_bench.SEARCH_REQUESTS]
    waves = {"time": time}
    waves["v(req)"] = level(time, requests, [request + 4e-9 for request in requests])
    waves["v(xcore.xperiphery.nsl_en)"] = level(time, [request + 1.4e-9 for request in requests],
                                                [request + 3e-9 for request in requests])
    strobes = [request + 2.3e-9 for request in requests[:2]] + [requests[2] + 2.4e-9]
    waves["v(xcore.xperiphery.stb)"] = level(time, strobes, [strobe + 0.3e-9 for strobe in strobes])
    waves["v(xcore.pre_b)"] = level(time, [-1e-9] + [request + 1.3e-9 for request in requests],
                                    [request + 0.6e-9 for request in requests])
    waves["v(xcore.ml15)"] = level(time, [request + 0.7e-9 for request in requests],
                                   [requests[0] + 3.5e-9, requests[1] + 3.5e-9, requests[2] + 2.0e-9])
    sets = [strobes[0] + 0.2e-9, strobes[1] + 0.2e-9] + ([strobes[2] + 0.2e-9] if miss_reads else [])
    waves["v(match15)"] = level(time, sets, [request + 0.5e-9 for request in requests[1:]])
    waves["v(rflag)"] = np.zeros_like(time)
    for bit in range(4):
        waves[f"v(code{bit})"] = np.full_like(time, VDD * ((SEARCH_CODE >> bit) & 1))
    return waves


def test_search_figures_known_answer():
    figures = model_bench.search_figures(search_waves(), VDD, SEARCH_CODE)
    assert figures["latency"] == pytest.approx(2.5e-9, abs=1e-12)
    assert figures["t_nsl"] == pytest.approx(1.4e-9, abs=1e-12)
    assert figures["t_strobe"] == pytest.approx(0.9e-9, abs=1e-12)
    assert figures["t_flag"] == pytest.approx(0.2e-9, abs=1e-12)
    assert figures["margin"] == pytest.approx(0.4e-9, abs=1e-12)
    assert figures["t_miss"] == pytest.approx(0.6e-9, abs=1e-12)
    assert figures["wrong_flags"] == 0


def test_search_figures_count_a_miss_read_as_a_match():
    assert model_bench.search_figures(search_waves(miss_reads=1), VDD, SEARCH_CODE)["wrong_flags"] == 1


def test_search_figures_reject_another_code():
    with pytest.raises(MeasureError, match="code"):
        model_bench.search_figures(search_waves(), VDD, SEARCH_CODE + 1)


# steps and parameters
@pytest.mark.parametrize("order", [1, -1])
def test_steps_pick_the_extremes_in_either_order(order):
    steps = np.array(STEPS_PS[::order]) * 1e-12
    strobe = list(np.concatenate(([0.0], np.cumsum(steps))))
    low, high = model_bench.steps(strobe)
    assert low == pytest.approx(104e-12)
    assert high == pytest.approx(119e-12)


@pytest.mark.parametrize("strobe", [list(STROBE[:15]), list(STROBE[:7]) + [None] + list(STROBE[8:]),
                                    list(STROBE[:3]) + [float("nan")] + list(STROBE[4:])])
def test_steps_reject_missing_codes(strobe):
    with pytest.raises(MeasureError):
        model_bench.steps(strobe)


def figure_sets():
    timing = {"t_nsl": 1.4e-9, "t_clear": 0.5e-9, "t_strobe": list(STROBE),
              "t_done": [T_DONE - 1e-12 * code for code in range(16)], "e_timing": [100.0 + code for code in range(16)]}
    rows = {"t_flag": 0.2e-9, "t_miss": 0.55e-9, "t_replica": 0.7e-9, "t_write": 0.65e-9, "e_ctrl": 1000.0,
            "e_nsl": 1200.0, "e_flag": 4.0, "e_esl": 240.0, "e_ml": 130.0, "e_write": 2000.0, "i_standby": 20e-9}
    return timing, rows


def test_parameters_in_the_model_units():
    values = model_bench.parameters(*figure_sets(), -150e-12)
    assert values["t_nsl_ps"] == pytest.approx(1400)
    assert values["t_resolve_ps"] == pytest.approx(-150)
    assert values["t_done_ps"] == pytest.approx(T_DONE * 1e12)
    assert values["e_fixed_fj"] == pytest.approx(2204)
    assert values["i_standby_na"] == pytest.approx(20)
    assert values["t_strobe_ps_3"] == pytest.approx(STROBE[3] * 1e12)
    assert len(values) == 13 + 2 * model_bench.CODES


def test_parameters_reject_a_search_that_ends_before_its_strobe():
    timing, rows = figure_sets()
    timing["t_done"] = [-20e-12 + 1e-12 * code for code in range(16)]
    with pytest.raises(MeasureError, match="before the strobe"):
        model_bench.parameters(timing, rows, -150e-12)


def test_parameters_reject_a_missing_figure():
    timing, rows = figure_sets()
    rows["e_ml"] = float("nan")
    with pytest.raises(MeasureError, match="e_ml_fj"):
        model_bench.parameters(timing, rows, -150e-12)


def test_parameter_file_round_trip(tmp_path):
    values = model_bench.parameters(*figure_sets(), -150e-12)
    path = tmp_path / "cam_model.params"
    model_bench.write_parameters(path, "corner tt", values)
    assert path.read_text().startswith("# corner tt\n")
    read = model_bench.read_parameters(path)
    assert read.keys() == values.keys()
    for name, value in values.items():
        assert read[name] == pytest.approx(value, rel=1e-5)


def test_garbled_parameter_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.read_parameters(CASES / "cam_model_garbled.params")


def test_read_figures():
    text = "note: something\ncode = 7\nlatency_ps = 2522.000\n"
    assert model_bench.read_figures(text, ["code", "latency_ps"]) == {"code": 7.0, "latency_ps": 2522.0}
    with pytest.raises(MeasureError, match="wrong_flags"):
        model_bench.read_figures(text, ["code", "wrong_flags"])
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.read_figures("code = x7\n", ["code"])


def test_compose_places_the_includes_after_the_title(tmp_path):
    path = model_bench.compose(CASES / "model_deck.sp", tmp_path, "/kit/header.spice", "/run/cells.spice")
    lines = path.read_text().splitlines()
    assert lines[:3] == ["model bench case deck", ".include /kit/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT}/benches/array_loads.sp" in lines


def test_compose_rejects_a_deck_without_a_title(tmp_path):
    with pytest.raises(MeasureError, match="title"):
        model_bench.compose(CASES / "model_deck_untitled.sp", tmp_path, "/kit/header.spice", "/run/cells.spice")


# the model on a committed parameter set
@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path_factory.mktemp("model") / "cam_model_tb.vvp"
    sources = [ROOT / "model" / "cam_model_tb.sv", ROOT / "model" / "cam_model.sv", ROOT / "rtl" / "cam_ctrl.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_model(binary, params, searches=400):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+searches={searches}"],
                          capture_output=True, text=True, timeout=120)


def test_model_on_the_committed_parameters(model_binary):
    params = model_bench.read_parameters(CASES / "cam_model_tt.params")
    result = run_model(model_binary, CASES / "cam_model_tt.params")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model_bench.read_figures(result.stdout, ["code", "cal_fail", "latency_ps", "wrong_flags"])

    # calibration: R is the largest code that strobes no later than the replica plus the latch's resolution
    boundary = params["t_replica_ps"] + params["t_resolve_ps"]
    early = max(code for code in range(16) if params[f"t_strobe_ps_{code}"] <= boundary)
    code = min(early + 3, 15)
    assert figures["code"] == code
    assert figures["cal_fail"] == 0
    expected = params["t_nsl_ps"] + params[f"t_strobe_ps_{code}"] + params["t_flag_ps"]
    # every delay of the model rounds to its 1 ps time step
    assert figures["latency_ps"] == pytest.approx(expected, abs=3)
    assert figures["wrong_flags"] == 0


def test_model_rejects_a_missing_parameter(model_binary):
    result = run_model(model_binary, CASES / "cam_model_missing.params")
    assert result.returncode != 0
    assert "t_flag_ps" in result.stdout + result.stderr
