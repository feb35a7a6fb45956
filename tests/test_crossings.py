"""Tests of gtmeas.crossings: known answers, both orders, missing and garbled input."""

import shutil
from pathlib import Path

import pytest

from gtmeas import crossings

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, log, deck="crossings_run_lowv.sp", rc="0", name="run"):
    """A gtsim run folder and its rc file, from the case files."""
    folder = tmp_path / name
    folder.mkdir()
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    if deck:
        shutil.copy(CASES / deck, folder / "run.sp")
    rc_file = tmp_path / f"{name}.rc"
    if rc is not None:
        rc_file.write_text(rc + "\n")
    return rc_file, folder


def judged(rows):
    return {r[3]: (r[4], r[6]) for r in rows}


# reading the log

def test_echo_lines_only():
    text = (CASES / "crossings_bias.log").read_text()
    fig = crossings.read_figures(text)
    assert list(fig) == ["start_ns", "vr_start_ns", "lines_ns", "ib_ota_ua", "ib_dl_ua",
                         "ib_cp_ua"]
    assert fig["start_ns"] == 67.024
    assert fig["vr_start_ns"] == 39.7038


@pytest.mark.parametrize("case", ["crossings_bias_garbled.log", "crossings_bias_nan.log"])
def test_garbled_figure_raises(case):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_figures((CASES / case).read_text())


def test_vdd_from_deck():
    assert crossings.read_vdd((CASES / "crossings_run_lowv.sp").read_text()) == 1.08
    with pytest.raises(crossings.CrossingsError):
        crossings.read_vdd("* no param here\n.temp 27\n")


# known answers and budgets

def test_bias_known(tmp_path):
    rows = crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                               *run_folder(tmp_path, "crossings_bias.log"))
    got = judged(rows)
    assert got["start_ns"] == ("67.02", "pass")
    assert got["vr_start_ns"] == ("39.7", "pass")
    assert got["lines_ns"][1] == "-"
    assert all(r[1] == "bias" and r[2] == "ss_hot" for r in rows)


def test_bias_late_start_fails(tmp_path):
    got = judged(crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                                     *run_folder(tmp_path, "crossings_bias_late.log")))
    assert got["start_ns"][1] == "FAIL"
    assert got["vr_start_ns"][1] == "FAIL"


def test_dline_derived_at_low_supply(tmp_path):
    got = judged(crossings.judge_run("gt_dline", "benches/blocks/dline_direct.sp", "ss_hot",
                                     *run_folder(tmp_path, "crossings_dline.log")))
    # the smallest step is delta3 - delta2 = 90 ps; the source draws 40u * 1.08 / 1.2 * 1.08 V
    assert got["min_step_ps"] == ("90", "pass")
    assert got["own_power_uw"] == ("281.1", "pass")
    assert got["power_uw"] == ("320", "-")
    assert got["sum_ps"] == ("350", "pass")


def test_dline_min_step_either_order():
    up = {f"delta{k}_ps": float(v) for k, v in enumerate([-350, -250, -240, -60, 50, 150,
                                                           250, 350])}
    down = {f"delta{k}_ps": float(v) for k, v in enumerate([-350, -250, -150, -60, 50, 150,
                                                             340, 350])}
    assert crossings.derived("gt_dline", up, 1.2)["min_step_ps"] == 10
    assert crossings.derived("gt_dline", down, 1.2)["min_step_ps"] == 10
    swapped = dict(up, delta5_ps=260.0, delta6_ps=150.0)
    assert crossings.derived("gt_dline", swapped, 1.2)["min_step_ps"] == -110


@pytest.mark.parametrize("value,verdict", [(259.0, False), (260.0, True), (420.0, True),
                                           (421.0, False)])
def test_dline_sum_window(value, verdict):
    _, ok = crossings.budgets("gt_dline", 1.2)["sum_ps"]
    assert ok(value) is verdict


def test_osc_ratio_and_order(tmp_path):
    got = judged(crossings.judge_run("gt_osc", "benches/blocks/osc_loop.sp", "tt_passlow",
                                     *run_folder(tmp_path, "crossings_osc.log",
                                                 deck="crossings_run_nominal.sp")))
    assert got["div_ratio"] == ("16", "pass")
    assert got["pa7_minus_pa0_ps"] == ("350", "pass")
    fig = {"pa0_ps": 1600.0, "pa7_ps": 1250.0, "pdiv_ps": 40000.0}
    out = crossings.derived("gt_osc", fig, 1.2)
    budget = crossings.budgets("gt_osc", 1.2)
    assert not budget["pa7_minus_pa0_ps"][1](out["pa7_minus_pa0_ps"])
    assert not budget["div_ratio"][1](out["div_ratio"])


def test_pfdcp_settling_scales_with_supply(tmp_path):
    # 3.8 mV is within 0.1 LSB at 1.2 V (4.0 mV) but not at 1.08 V (3.6 mV)
    low = judged(crossings.judge_run("gt_pfdcp", "benches/blocks/pfdcp_settle.sp", "ss_hot",
                                     *run_folder(tmp_path, "crossings_pfdcp.log", name="low")))
    nominal = judged(crossings.judge_run("gt_pfdcp", "benches/blocks/pfdcp_settle.sp",
                                         "tt_passlow",
                                         *run_folder(tmp_path, "crossings_pfdcp.log",
                                                     deck="crossings_run_nominal.sp")))
    assert low["vint_err_ckc_mv"][1] == "FAIL"
    assert nominal["vint_err_ckc_mv"][1] == "pass"
    assert nominal["pfdcp_power_uw"][1] == "pass"


def test_pfdcp_pump_direction():
    budget = crossings.budgets("gt_pfdcp", 1.2)
    assert budget["dvint_up_mv"][1](35.0) and budget["dvint_dn_mv"][1](-33.0)
    assert not budget["dvint_up_mv"][1](-35.0)
    assert not budget["dvint_dn_mv"][1](33.0)


def test_flash_total_must_be_all():
    _, ok = crossings.budgets("gt_flash", 1.2)["ok_total_of_56"]
    assert ok(56) and not ok(55)


# missing and garbled runs

def test_not_run(tmp_path):
    rows = crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                               *run_folder(tmp_path, "crossings_bias.log", rc=None))
    assert len(rows) == 1 and rows[0][6] == "FAIL (not run)"


def test_failed_run(tmp_path):
    rows = crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                               *run_folder(tmp_path, "crossings_bias.log", rc="1"))
    assert len(rows) == 1 and rows[0][6].startswith("FAIL (gtsim exit 1")


@pytest.mark.parametrize("log,why", [("crossings_empty.log", "no figure printed"),
                                     ("crossings_bias_garbled.log", "not a number"),
                                     (None, "cannot read")])
def test_unreadable_runs(tmp_path, log, why):
    rows = crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                               *run_folder(tmp_path, log))
    assert len(rows) == 1 and rows[0][6].startswith("FAIL") and why in rows[0][6]


def test_no_deck_header(tmp_path):
    rows = crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                               *run_folder(tmp_path, "crossings_bias.log", deck=None))
    assert len(rows) == 1 and "cannot read" in rows[0][6]


def test_budgeted_figure_missing(tmp_path):
    got = judged(crossings.judge_run("gt_bias", "benches/bias.sp", "ss_hot",
                                     *run_folder(tmp_path, "crossings_bias_short.log")))
    assert got["start_ns"][1] == "pass"
    assert got["vr_start_ns"] == ("-", "FAIL (not printed)")


def test_unknown_block(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.judge_run("gt_foo", "benches/bias.sp", "ss_hot",
                            *run_folder(tmp_path, "crossings_bias.log"))


# the command

def test_main_exit_and_table(tmp_path, capsys):
    rc_file, folder = run_folder(tmp_path, "crossings_bias.log")
    out = tmp_path / "results.txt"
    entry = f"gt_bias,benches/bias.sp,ss_hot,{rc_file},{folder}"
    assert crossings.main([str(out), entry]) == 0
    table = out.read_text().splitlines()
    assert table[0].split() == list(crossings.HEAD)
    assert table[1].split()[:6] == ["gt_bias", "bias", "ss_hot", "start_ns", "67.02", "<="]
    missing = f"gt_osc,benches/blocks/osc_loop.sp,ss_hot,{tmp_path / 'none.rc'},{folder}"
    assert crossings.main([str(out), entry, missing]) == 1
    assert "FAIL (not run)" in out.read_text()
    assert crossings.main([str(out), "gt_bias,benches/bias.sp"]) == 2
    assert crossings.main([]) == 2
