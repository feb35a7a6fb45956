"""gtmeas.model and the gt_model sweep"""

import shutil
import subprocess
from pathlib import Path

import pytest

from gtmeas import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
EQUAL = [2000] * 7
CELLS = [1000, 3000, 2000, 2000, 2000, 2000, 2000]
COUNT = 10000 / (16 * 2 ** 14)
# one count of n1 over two frames at d = 2000: 2 / 96 * 2000 * COUNT / 2 ps
ONE = 2000 * COUNT / 96


def figures(name, dk=EQUAL):
    return model.measure(model.read_sweep(CASES / name), dk)


def test_straight_line_has_no_inl():
    f = figures("sweep_line.txt")
    assert f["inl_cal_ps"] == pytest.approx(0, abs=1e-9)
    assert f["inl_raw_ps"] == pytest.approx(0, abs=1e-9)
    assert f["reversals"] == 0
    assert (f["skews"], f["frames"]) == (5, 2)


def test_reading_known_answer():
    sweep = model.read_sweep(CASES / "sweep_line.txt")
    # skew 4: n1 = 56 of 96, every other cell at half
    assert model.reading_ps(sweep[4], EQUAL) == pytest.approx((2 * 56 / 96 - 1) * 1000 * COUNT)
    assert model.reading_ps(sweep[0], EQUAL) == pytest.approx(0)


def test_bump_known_answer_and_sign():
    # a count above the line at the middle of five points: 4/5 of it stays as residual
    up = figures("sweep_bump_up.txt")
    down = figures("sweep_bump_down.txt")
    assert up["inl_cal_ps"] == pytest.approx(0.8 * ONE, rel=1e-6)
    assert up["inl_cal_signed_ps"] == pytest.approx(0.8 * ONE, rel=1e-6)
    assert down["inl_cal_signed_ps"] == pytest.approx(-0.8 * ONE, rel=1e-6)
    assert up["inl_cal_at_ps"] == down["inl_cal_at_ps"] == 2


@pytest.mark.parametrize("name,at", [("sweep_two_a.txt", 3), ("sweep_two_b.txt", 1)])
def test_worst_in_both_orders(name, at):
    f = figures(name)
    assert f["inl_cal_signed_ps"] == pytest.approx(-1.1920929, rel=1e-6)
    assert f["inl_cal_at_ps"] == at


def test_calibration_removes_unequal_cells():
    f = figures("sweep_cells.txt", CELLS)
    assert f["inl_cal_ps"] == pytest.approx(0, abs=1e-9)
    # raw count 0, 24, 48, 56, 64 against its line: 9.6 counts at the middle, mean register 2000
    assert f["inl_raw_ps"] == pytest.approx(9.6 * ONE, rel=1e-6)
    assert f["inl_raw_signed_ps"] > 0


def test_reversal_counted():
    assert figures("sweep_reversal.txt")["reversals"] == 1
    assert model.reversals([0, 1, 2, 3]) == 0
    assert model.reversals([3, 2, 1]) == 2


def test_worst_picks_magnitude_in_both_orders():
    assert model.worst([1.0, -2.0]) == (1, -2.0)
    assert model.worst([-2.0, 1.0]) == (0, -2.0)
    assert model.worst([2.0, -1.0]) == (0, 2.0)


@pytest.mark.parametrize("text", [
    "",                                                         # no header
    model.HEADER + "\n0 0 24 24 24 24 24 24\n",                 # a field short
    model.HEADER + "\n0 0 24 24 x 24 24 24 24\n",               # not a number
    model.HEADER + "\n0 0 49 24 24 24 24 24 24\n",              # count above 48
    model.HEADER + "\n0 1 24 24 24 24 24 24 24\n",              # frame out of order
    model.HEADER + "\n0 0 24 24 24 24 24 24 24\n2 0 24 24 24 24 24 24 24\n"
                   "3 0 24 24 24 24 24 24 24\n",                # unequal skew steps
    model.HEADER + "\n0 0 24 24 24 24 24 24 24\n1 0 24 24 24 24 24 24 24\n"
                   "1 1 24 24 24 24 24 24 24\n2 0 24 24 24 24 24 24 24\n",  # unequal frames
    model.HEADER + "\n0 0 24 24 24 24 24 24 24\n1 0 24 24 24 24 24 24 24\n",  # two skews
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(model.SweepError):
        model.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.SweepError):
        model.read_sweep(tmp_path / "none.txt")


@pytest.mark.parametrize("dk", [[2000] * 6, [2000] * 6 + [0], [2000] * 6 + [2000.5]])
def test_bad_registers_fail(dk):
    with pytest.raises(model.SweepError):
        figures("sweep_line.txt", dk)


def test_command_exit_codes(tmp_path):
    good = subprocess.run(["python3", "-m", "gtmeas.model", str(CASES / "sweep_line.txt"),
                           ",".join(map(str, EQUAL))], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "inl_cal_ps = 0.0000" in good.stdout
    bad = tmp_path / "bad.txt"
    bad.write_text(model.HEADER + "\n0 0 24 24 x\n")
    run = subprocess.run(["python3", "-m", "gtmeas.model", str(bad), ",".join(map(str, EQUAL))],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1


# ---- the model itself, in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None,
                                  reason="iverilog is not installed")


def run_sweep(tmp_path, params, *args):
    vvp = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_sweep", "-o", str(vvp),
                    str(ROOT / "model" / "gt_model.sv"), str(ROOT / "benches" / "model_sweep.sv")],
                   check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+gt_params={params}", "+out=sweep.txt", *args],
                          cwd=tmp_path, capture_output=True, text=True)


@needs_icarus
def test_model_reads_the_skew(tmp_path):
    run = run_sweep(tmp_path, CASES / "nominal.params", "+from=-150", "+to=150", "+step=75",
                    "+frames=8")
    assert run.returncode == 0, run.stdout
    sweep = model.read_sweep(tmp_path / "sweep.txt")
    # nominal registers: two cell delays of 47.143 ps each, 2471.44 counts
    dk = [2471] * 7
    for skew, frames in sweep.items():
        assert model.reading_ps(frames, dk) == pytest.approx(skew, abs=1.0)
    codes = [sum(map(sum, frames)) for frames in sweep.values()]
    assert codes == sorted(codes) and codes[0] < codes[-1]


@needs_icarus
def test_model_pump_mismatch_bows_the_reading(tmp_path):
    # UP 10 % stronger than DN: a bow of (r - 1) / (2 (r + 1)) of a 94.3 ps code step, 2.2 ps
    text = (CASES / "nominal.params").read_text()
    for level in ("low", "mid", "high"):
        text = text.replace(f"kup_{level}_ua     33.0", f"kup_{level}_ua     36.3")
    params = tmp_path / "mismatch.params"
    params.write_text(text)
    run = run_sweep(tmp_path, params, "+from=-200", "+to=200", "+step=5", "+frames=16")
    assert run.returncode == 0, run.stdout
    f = model.measure(model.read_sweep(tmp_path / "sweep.txt"), [2471] * 7)
    assert 1.2 < f["inl_cal_ps"] < 3.5


@needs_icarus
def test_model_missing_parameter_fails(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("\n".join(line for line in (CASES / "nominal.params").read_text().splitlines()
                                if not line.startswith("inj_mv")) + "\n")
    run = run_sweep(tmp_path, params, "+from=0", "+to=2", "+frames=1")
    assert run.returncode != 0 or "FATAL" in (run.stdout + run.stderr).upper()
    assert not (tmp_path / "sweep.txt").exists() or "model_sweep: done" not in run.stdout


@needs_icarus
def test_model_garbled_parameter_fails(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text((CASES / "nominal.params").read_text().replace("q0_mv          0",
                                                                     "q0_mv          zero"))
    run = run_sweep(tmp_path, params, "+from=0", "+to=2", "+frames=1")
    assert "model_sweep: done" not in run.stdout
