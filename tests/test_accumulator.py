import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_accumulator(tmp_path):
    image = tmp_path / "accumulator_tb.vvp"
    sources = [ROOT / "rtl" / "accumulator.sv", ROOT / "tests" / "rtl" / "accumulator_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    summary = re.search(r"accumulator_tb: (\d+) errors", output)
    assert summary is not None, output
    assert summary.group(1) == "0", output
