#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
THREADS = 2
FLOW_LIMIT_S = 540
TIMING_LIMIT_S = 120
DERATE = 0.05
CORNERS = ("slow", "fast")

# one corner's Liberty a session, because a session with both mixes their latencies on req.
# the derate is set here too, so that the figures do not rest on the SDC for it.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
set_timing_derate -early {early} -cell_delay -net_delay
set_timing_derate -late {late} -cell_delay -net_delay
read_spef {spef}

set markers [[ord::get_db_block] findMarkerCategory DRC]
if {{$markers eq "NULL"}} {{ error "no detailed-route markers in the final design" }}
puts "drc_markers [$markers getMarkerCount]"

report_checks -path_delay max -group_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1 -format end -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
"""

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ROW = re.compile(r"^\S.*?\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?\d+\.\d+$")
MARKERS = re.compile(r"^drc_markers (\d+)$")
RECORD_LINE = re.compile(r"^\s+(srcs|bbox|comment)\b")


class FlowError(Exception):
    pass


def route_violations(report):
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not (count and RECORD_LINE.match(line)):
            raise FlowError(f"unreadable line in the detailed-route report: {line!r}")
    return count


def group_slacks(report):
    slacks = {"max_delay/setup": [], "min_delay/hold": []}
    lines = report.splitlines()
    for index, line in enumerate(lines):
        group = GROUP.match(line)
        if not group:
            continue
        rows = []
        body = iter(lines[index + 1:])
        for row_line in body:
            if row_line.startswith("-----"):
                break
        for row_line in body:
            if not row_line.strip():
                break
            row = ROW.match(row_line.rstrip())
            if not row:
                raise FlowError(f"unreadable slack row in group {group.group(2)}: {row_line!r}")
            slack = float(row.group(3))
            if (row.group(4) == "MET" and slack < 0) or (row.group(4) == "VIOLATED" and slack > 0):
                raise FlowError(f"slack {slack} marked {row.group(4)} in group {group.group(2)}")
            rows.append(slack)
        if not rows:
            raise FlowError(f"no slack row in group {group.group(2)}")
        slacks[group.group(1)].extend(rows)
    return slacks


def worst_slacks(report):
    """Worst setup and hold slack, in ns, of one timing session's log."""
    slacks = group_slacks(report)
    worst = {}
    for line in report.splitlines():
        found = WORST.match(line.strip())
        if found:
            if found.group(1) in worst:
                raise FlowError(f"worst {found.group(1)} slack reported twice")
            if not NUMBER.match(found.group(2)):
                raise FlowError(f"unreadable worst slack: {line!r}")
            worst[found.group(1)] = float(found.group(2))
    figures = []
    for side, kind in (("max", "max_delay/setup"), ("min", "min_delay/hold")):
        if not slacks[kind]:
            raise FlowError(f"no {kind} path group")
        if side not in worst:
            raise FlowError(f"no worst {side} slack line")
        least = min(slacks[kind])
        if abs(least - worst[side]) > 1e-4:
            raise FlowError(f"worst {side} slack {worst[side]} against {least} in the path groups")
        figures.append(least)
    return tuple(figures)


def drc_markers(report):
    counts = [int(found.group(1)) for found in map(MARKERS.match, report.splitlines()) if found]
    if len(counts) != 1:
        raise FlowError(f"expected one drc_markers line, found {len(counts)}")
    return counts[0]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def run(command, log, timeout):
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        try:
            status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                    timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, log {log}") from None
        except FileNotFoundError:
            raise FlowError(f"{command[0]} not found") from None
    if status:
        raise FlowError(f"{command[0]} exited with {status}, log {log}")


def flow_variables(make, names, log):
    run(make + [f"print-{name}" for name in names], log, 60)
    values = {}
    for line in read(log).splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {' '.join(missing)}")
    return values


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]

    run(make + ["finish"], work / "flow.log", FLOW_LIMIT_S)
    names = ["RESULTS_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(make, names, work / "variables.log")
    results = Path(variables["RESULTS_DIR"])

    violations = route_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))
    figures = [("route_violations", str(violations))]
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, one expected")
        for view in ("6_final.odb", "6_final.spef"):
            if not (results / view).is_file():
                raise FlowError(f"missing {results / view}")
        script = work / f"timing_{corner}.tcl"
        script.write_text(TIMING_TCL.format(
            liberty=liberty[0], odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef",
            early=1 - DERATE, late=1 + DERATE))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(script)], log, TIMING_LIMIT_S)
        report = read(log)
        markers = drc_markers(report)
        if markers != violations:
            raise FlowError(f"{markers} markers in 6_final.odb against {violations} in the route report")
        setup, hold = worst_slacks(report)
        figures += [(f"setup_slack_{corner}_ns", f"{setup:.3f}"), (f"hold_slack_{corner}_ns", f"{hold:.3f}")]

    for name, value in figures:
        print(f"{name} = {value}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s, reports in {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
