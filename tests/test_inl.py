"""the INL plot's reader of a model bench run folder"""

import shutil

import pytest

from gtmeas import model
from test_model import CASES, COUNT, ONE


def copy_run(tmp_path, name="run_bump"):
    run = tmp_path / name
    shutil.copytree(CASES / name, run)
    return run


def test_bump_known_answer():
    curves = model.inl_curves(CASES / "run_bump")
    assert curves["skew"] == [0, 1, 2, 3, 4]
    assert curves["reading"][0] == pytest.approx(0, abs=1e-12)
    assert curves["reading"][4] == pytest.approx((2 * 56 / 96 - 1) * 1000 * COUNT)
    assert curves["inl_cal"][2] == pytest.approx(0.8 * ONE, rel=1e-6)
    assert curves["inl_cal"][0] == pytest.approx(-0.2 * ONE, rel=1e-6)


def test_raw_and_calibrated_kept_apart():
    # unequal cells: the registers straighten the reading, the raw count keeps its bow
    curves = model.inl_curves(CASES / "run_cells")
    assert max(abs(v) for v in curves["inl_cal"]) == pytest.approx(0, abs=1e-9)
    assert curves["inl_raw"][2] == pytest.approx(9.6 * ONE, rel=1e-6)


def test_registers_read_from_the_log():
    assert model.read_registers(CASES / "run_cells" / "command.log") == [1000, 3000] + [2000] * 5


def test_missing_sweep_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "sweep" / "model_sweep.txt").unlink()
    with pytest.raises(model.SweepError):
        model.inl_curves(run)


@pytest.mark.parametrize("bad", ["2 0 26 24 24 x 24 24 24", "2 0 26 24 24 24 24 24"])
def test_garbled_sweep_fails(tmp_path, bad):
    run = copy_run(tmp_path)
    path = run / "sweep" / "model_sweep.txt"
    path.write_text(path.read_text().replace("2 0 26 24 24 24 24 24 24", bad, 1))
    with pytest.raises(model.SweepError):
        model.inl_curves(run)


@pytest.mark.parametrize("change", [
    ("d7 = 2000\n", ""),                     # a register missing
    ("d7 = 2000\n", "d7 = 2000\nd7 = 2000\n"),  # printed twice
    ("d3 = 2000", "d3 = 2000.5"),             # not an integer
    ("d3 = 2000", "d3 = 0"),                  # not positive
])
def test_bad_registers_fail(tmp_path, change):
    run = copy_run(tmp_path)
    log = run / "command.log"
    text = log.read_text()
    assert change[0] in text
    log.write_text(text.replace(*change))
    with pytest.raises(model.SweepError):
        model.inl_curves(run)


def test_missing_log_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "command.log").unlink()
    with pytest.raises(model.SweepError):
        model.inl_curves(run)
