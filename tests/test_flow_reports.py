import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError

HEAD = "\n                                      Required    Actual\n" \
       "Endpoint                                 Delay     Delay     Slack\n" + "-" * 66


def group(kind, name, *rows):
    lines = [f"{kind} group {name}", HEAD]
    lines += [f"{endpoint}    8.0000    7.0000    {slack:.4f} ({'MET' if slack >= 0 else 'VIOLATED'})"
              for endpoint, slack in rows]
    return "\n".join(lines) + "\n\n"


def session(setup_groups, hold_groups, worst_max, worst_min):
    text = "drc_markers 0\n"
    text += "".join(group("max_delay/setup", name, *rows) for name, rows in setup_groups)
    text += "".join(group("min_delay/hold", name, *rows) for name, rows in hold_groups)
    return text + f"worst slack max {worst_max:.4f}\nworst slack min {worst_min:.4f}\n"


def test_timing_log_of_the_slow_corner():
    # worst setup is the rflag path into code[3], worst hold the reset removal at second
    report = (CASES / "timing_slow.log").read_text()
    assert flow_run.worst_slacks(report) == pytest.approx((0.4826, 0.3980), abs=1e-6)
    assert flow_run.drc_markers(report) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_in_either_order(order):
    setup = [("clk", [("code[3]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.7500)]),
             ("req", [("code[1] (output)", -0.1250)])][::order]
    hold = [("clk", [("first_early$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.2000)]),
            ("asynchronous", [("second$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)", 0.0400)])][::order]
    report = session(setup, hold, -0.1250, 0.0400)
    assert flow_run.worst_slacks(report) == pytest.approx((-0.1250, 0.0400), abs=1e-6)


def test_worst_line_that_disagrees_with_the_groups_fails():
    setup = [("clk", [("code[3]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.7500)])]
    hold = [("clk", [("first_early$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)", 0.2000)])]
    with pytest.raises(FlowError, match="against"):
        flow_run.worst_slacks(session(setup, hold, 0.3750, 0.2000))


def test_slack_marked_against_its_sign_fails():
    report = (CASES / "timing_slow.log").read_text().replace("0.4826 (MET)", "0.4826 (VIOLATED)")
    with pytest.raises(FlowError, match="marked"):
        flow_run.worst_slacks(report)


@pytest.mark.parametrize("cut", ["worst slack min 0.3980\n", "min_delay/hold group", "0.5790 (MET)"])
def test_truncated_timing_log_fails(cut):
    report = (CASES / "timing_slow.log").read_text()
    with pytest.raises(FlowError):
        flow_run.worst_slacks(report[:report.index(cut)])


def test_unreadable_worst_slack_fails():
    report = (CASES / "timing_slow.log").read_text().replace("worst slack max 0.4826", "worst slack max INF")
    with pytest.raises(FlowError, match="unreadable"):
        flow_run.worst_slacks(report)


def test_route_report_with_two_violations():
    assert flow_run.route_violations((CASES / "route_drc_two.rpt").read_text()) == 2


def test_empty_route_report_is_clean():
    assert flow_run.route_violations("") == 0


def test_garbled_route_report_fails():
    report = (CASES / "route_drc_two.rpt").read_text().replace("violation type: Short", "Short")
    with pytest.raises(FlowError, match="unreadable"):
        flow_run.route_violations(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_run.read(tmp_path / "5_route_drc.rpt")


def test_marker_count_must_be_printed_once():
    with pytest.raises(FlowError):
        flow_run.drc_markers("worst slack max 0.4826\n")
    with pytest.raises(FlowError):
        flow_run.drc_markers("drc_markers 0\ndrc_markers 3\n")
