import re
import subprocess
from pathlib import Path

import pytest

from icarus import compile_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cam_ctrl_ready_tb.sv"
CLOSING = re.compile(r"^ready bench done: (\d+) checks, (\d+) errors$")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("ready"), [BENCH, ROOT / "rtl" / "cam_ctrl.sv"])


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
