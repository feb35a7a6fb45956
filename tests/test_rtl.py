"""rtl bench: figure parsing, and the reset test against an output left without reset."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/rtl"
sys.path.insert(0, str(ROOT / "benches"))
import rtl  # noqa: E402


def test_figure_known_count():
    text = (CASES / "two_failures.log").read_text()
    assert rtl.figure_of(text, "failures", "case") == 2


@pytest.mark.parametrize("case", ["no_figure.log", "figure_twice.log", "figure_garbled.log"])
def test_figure_bad_log_fails(case):
    with pytest.raises(rtl.BenchError):
        rtl.figure_of((CASES / case).read_text(), "failures", "case")


def test_reset_test_counts_unreset_output(tmp_path):
    """CAL_DONE with its reset removed must count as one unknown output."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    source = (ROOT / "rtl/gt_cal.sv").read_text()
    reset = "if (!RST_N) CAL_DONE <= 1'b0;"
    assert source.count(reset) == 1
    (tmp_path / "gt_cal.sv").write_text(source.replace(reset, "if (!RST_N) ;"))
    vvp = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "test_logic_reset", "-o", str(vvp),
                    str(ROOT / "rtl/gt_conv.sv"), str(tmp_path / "gt_cal.sv"),
                    str(ROOT / "rtl/gigtick_logic.sv"), str(ROOT / "tests/test_logic_reset.sv")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    assert rtl.figure_of(r.stdout, "unknown_outputs", "reset") == 1, r.stdout
