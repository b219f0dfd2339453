#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_logic.params"
SOURCES = ["benches/logic_tb.sv", "benches/replica_split.sv", "rtl/cam_ctrl.sv", "model/cam_model.sv"]
CODES = 16
NEVER = 16
SEED = 20261223
CLOSING = re.compile(r"^logic bench done: case (\w+), (\d+) failures, (\d+) unknown outputs$")


class BenchError(Exception):
    pass


def read_parameters(text):
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"parameter line {number} unreadable: {line!r}")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"parameter line {number} unreadable: {line!r}") from None
    return parameters


def strobe_times(parameters):
    try:
        return [parameters[f"t_strobe_ps_{code}"] for code in range(CODES)]
    except KeyError as missing:
        raise BenchError(f"parameter {missing.args[0]} missing") from None


def fastest_miss(parameters):
    """First code whose strobe reads the replica as a miss, NEVER where none does."""
    try:
        crossing = parameters["t_replica_ps"] + parameters["t_resolve_ps"]
    except KeyError as missing:
        raise BenchError(f"parameter {missing.args[0]} missing") from None
    for code, strobe in enumerate(strobe_times(parameters)):
        if strobe > crossing:
            return code
    return NEVER


def replica_for(parameters, boundary):
    """t_replica_ps halfway between the strobes of codes boundary - 1 and boundary."""
    strobes = strobe_times(parameters)
    if boundary == 0:
        edge = strobes[0] - (strobes[1] - strobes[0]) / 2
    elif boundary == NEVER:
        edge = strobes[-1] + (strobes[-1] - strobes[-2]) / 2
    else:
        edge = (strobes[boundary - 1] + strobes[boundary]) / 2
    return edge - parameters["t_resolve_ps"]


def variant(text, boundary, replica):
    name = "never" if boundary == NEVER else str(boundary)
    lines = [f"# committed parameter set with t_replica_ps moved so that code {name} is the fastest miss"]
    for line in text.splitlines():
        if line.split()[:1] == ["t_replica_ps"]:
            line = f"t_replica_ps {replica:.1f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse_closing(output, case):
    """(failures, unknown outputs) from the one closing line of a run."""
    closing = [line for line in output.splitlines() if line.startswith("logic bench done")]
    if len(closing) != 1:
        raise BenchError(f"{case}: {len(closing)} closing lines")
    found = CLOSING.match(closing[0].strip())
    if not found:
        raise BenchError(f"{case}: closing line unreadable: {closing[0]!r}")
    if found.group(1) != case:
        raise BenchError(f"{case}: closing line of case {found.group(1)}")
    return int(found.group(2)), int(found.group(3))


def totals(results):
    return sum(failures for failures, _ in results), sum(unknown for _, unknown in results)


def cases(parameters, work, text):
    base = fastest_miss(parameters)
    listed = []
    for boundary in list(range(CODES)) + [NEVER]:
        name = "never" if boundary == NEVER else str(boundary)
        path = work / f"boundary_{name}.params"
        path.write_text(variant(text, boundary, replica_for(parameters, boundary)))
        if fastest_miss(read_parameters(path.read_text())) != boundary:
            raise BenchError(f"variant for boundary {name} misplaced")
        listed.append((f"boundary {name}", "boundary", path, boundary, []))
    listed.append(("split once", "split", PARAMETERS, base, ["+flips=1"]))
    listed.append(("split twice", "split", PARAMETERS, base, ["+flips=2"]))
    for case in ("handshake", "flags", "misuse", "reset"):
        listed.append((case, case, PARAMETERS, base, []))
    return listed


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    text = PARAMETERS.read_text()
    parameters = read_parameters(text)

    compiled = work / "logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(compiled)]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed\n" + build.stdout + build.stderr)

    results = []
    for label, case, path, boundary, extra in cases(parameters, work, text):
        command = ["vvp", "-n", str(compiled), f"+case={case}", f"+params={path}", f"+seed={SEED}",
                   f"+boundary={boundary}"] + extra
        run = subprocess.run(command, capture_output=True, text=True, cwd=work)
        (work / f"{label.replace(' ', '_')}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"{label}: vvp exit {run.returncode}\n{run.stdout}{run.stderr}")
        failures, unknown = parse_closing(run.stdout, case)
        results.append((failures, unknown))
        summary = [line[len("result: "):] for line in run.stdout.splitlines() if line.startswith("result: ")]
        print(f"{label:<14} failures {failures}, unknown outputs {unknown}" + (f"; {summary[-1]}" if summary else ""))
        for line in run.stdout.splitlines():
            if line.startswith(("misuse: ", "error ", "unknown output ")):
                print(f"  {line}")

    failures, unknown = totals(results)
    print(f"logic bench: {len(results)} runs in {time.monotonic() - start:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
