import re
import subprocess
from pathlib import Path

import pytest

from icarus import compile_bench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cam_ctrl_boundary_tb.sv", ROOT / "benches" / "cam_ctrl_boundary.sv",
           ROOT / "rtl" / "cam_ctrl_cosim.sv", ROOT / "rtl" / "cam_ctrl.sv"]
CLOSING = re.compile(r"^boundary bench done: (\d+) checks, (\d+) errors$")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("boundary"), SOURCES, top="cam_ctrl_boundary_tb")


# R = 14 and 15 saturate at 15
@pytest.mark.parametrize("replica", [0, 4, 7, 14, 15])
def test_boundary_sets_the_code_after_calibration(compiled, replica):
    result = subprocess.run(["vvp", "-n", str(compiled), f"+replica={replica}"], capture_output=True, text=True,
                            timeout=60)
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    closing = [CLOSING.match(line) for line in lines if line.startswith("boundary bench done")]
    assert len(closing) == 1 and closing[0], "no closing line\n" + result.stdout
    checks, errors = int(closing[0].group(1)), int(closing[0].group(2))
    assert errors == 0, result.stdout
    assert checks == 8, result.stdout
