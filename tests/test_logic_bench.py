import shutil

import pytest

import logic_bench
from logic_bench import NEVER, BenchError, fastest_miss, parse_closing, read_parameters, replica_for, totals

CLOSING = "logic bench done: case {case}, {failures} failures, {unknown} unknown outputs"


def committed():
    return read_parameters(logic_bench.PARAMETERS.read_text())


def run_output(case, failures, unknown):
    return "\n".join(["result: code 7", CLOSING.format(case=case, failures=failures, unknown=unknown),
                      "logic_tb.sv:580: $finish called at 107900 (1ps)"])


@pytest.mark.parametrize("failures, unknown", [(3, 5), (5, 3)])
def test_closing_line_gives_both_counts(failures, unknown):
    assert parse_closing(run_output("reset", failures, unknown), "reset") == (failures, unknown)


@pytest.mark.parametrize("results", [[(2, 0), (0, 7), (1, 1)], [(1, 1), (0, 7), (2, 0)]])
def test_totals_sum_every_case(results):
    assert totals(results) == (3, 8)


def test_missing_closing_line_raises():
    with pytest.raises(BenchError):
        parse_closing("result: code 7\nVVP ERROR: something\n", "flags")


@pytest.mark.parametrize("line", [
    "logic bench done: case flags, x failures, 0 unknown outputs",
    "logic bench done: case flags, 2 failures",
    "logic bench done: case flags, -1 failures, 0 unknown outputs",
])
def test_garbled_closing_line_raises(line):
    with pytest.raises(BenchError):
        parse_closing("result: code 7\n" + line + "\n", "flags")


def test_two_closing_lines_raise():
    with pytest.raises(BenchError):
        parse_closing(run_output("flags", 0, 0) + "\n" + CLOSING.format(case="flags", failures=0, unknown=0), "flags")


def test_closing_line_of_another_case_raises():
    with pytest.raises(BenchError):
        parse_closing(run_output("misuse", 0, 0), "flags")


def test_committed_set_reads_a_match_up_to_code_4():
    assert fastest_miss(committed()) == 5


def test_replica_sits_mid_step():
    # strobes of codes 4 and 5 at 565 and 710 ps, resolution -120 ps
    assert replica_for(committed(), 5) == pytest.approx(757.5)


@pytest.mark.parametrize("boundary", list(range(16)) + [NEVER])
def test_every_variant_moves_the_fastest_miss(boundary):
    parameters = committed()
    parameters["t_replica_ps"] = replica_for(parameters, boundary)
    assert fastest_miss(parameters) == boundary


def test_garbled_parameter_line_raises():
    with pytest.raises(BenchError):
        read_parameters("t_clear_ps 300\nt_nsl_ps fast\n")


def test_missing_strobe_raises():
    parameters = committed()
    del parameters["t_strobe_ps_9"]
    with pytest.raises(BenchError):
        fastest_miss(parameters)


def test_failed_compilation_raises(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog (iverilog) is not installed")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (;\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "SOURCES", [str(broken)])
    with pytest.raises(BenchError):
        logic_bench.main()
