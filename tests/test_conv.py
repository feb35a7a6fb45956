"""Runs the self-checking Icarus bench tests/test_conv.sv on rtl/gt_conv.sv."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_conv_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    vvp = tmp_path / "test_conv.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "test_conv", "-o", str(vvp),
                    str(ROOT / "rtl/gt_conv.sv"), str(ROOT / "tests/test_conv.sv")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "test_conv failures = 0" in r.stdout, r.stdout
