# Conversion control in Icarus
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tdc_sync.sv", "rtl/tdc_lap.sv", "rtl/tdc_code.sv", "rtl/tdc_band.sv", "rtl/tdc_ctl.sv",
           "tests/tdc_ctl_tb.sv"]


def test_range_end_and_return_to_idle(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "the testbench printed no summary"
    assert int(summary.group(2)) == 0, "\n".join(line for line in result.stdout.splitlines() if "FAIL" in line)
    assert int(summary.group(1)) > 0
