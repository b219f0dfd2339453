import shutil
import subprocess

import pytest


def compile_bench(folder, sources, top=None):
    """Compile an Icarus bench into folder/bench.vvp, failing the test where Icarus is missing."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    output = folder / "bench.vvp"
    command = ["iverilog", "-g2012"] + (["-s", top] if top else []) + ["-o", str(output)]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return output
