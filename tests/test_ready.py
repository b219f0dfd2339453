import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cam_ctrl_ready_tb.sv"
CLOSING = re.compile(r"^ready bench done: (\d+) checks, (\d+) errors$")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    output = tmp_path_factory.mktemp("ready") / "ready.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), str(BENCH), str(ROOT / "rtl" / "cam_ctrl.sv")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


@pytest.mark.parametrize("seed", [1, 7, 20261221])
def test_every_request_presented_with_ready_runs(compiled, seed):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+seed={seed}"], capture_output=True, text=True, timeout=60)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines, "the bench printed nothing"
    closing = [CLOSING.match(line) for line in lines if line.startswith("ready bench done")]
    assert len(closing) == 1 and closing[0], "no closing line\n" + result.stdout
    checks, errors = int(closing[0].group(1)), int(closing[0].group(2))
    assert errors == 0, result.stdout
    assert checks > 400, result.stdout
