"""Tests of gtmeas/pump.py: known gains, worst level in both orders, swapped edges, bad input."""
from pathlib import Path

import pytest

from gtmeas import pump

CASES = Path(__file__).parent / "cases"

# tests/cases/pump_cases.py: UP 0.40 and DN 0.38 mV/ps at the mid level give
# 100 * 0.02 / 0.39 = +5.128 %; the low level (0.39 / 0.40) gives -2.532 %; zero step 0.5 mV.


def figures(name):
    return pump.fit(pump.cycles(pump.read_wrdata(CASES / name)))


def test_known_gains_and_zero_charge():
    f = figures("pump_steps.txt")
    assert f["up_gain_mv_per_ps"] == pytest.approx(0.40, rel=1e-3)
    assert f["down_gain_mv_per_ps"] == pytest.approx(0.38, rel=1e-3)
    assert f["gain_mismatch_mid_pct"] == pytest.approx(5.128, abs=0.01)
    assert f["gain_mismatch_low_pct"] == pytest.approx(-2.532, abs=0.01)
    assert f["zero_step_mv"] == pytest.approx(0.5, rel=1e-3)
    assert f["zero_charge_ps"] == pytest.approx(0.5 / 0.39, rel=1e-3)


def test_recentred_record_gives_the_same_gains():
    # the same gains with INT_RST pulses and walks before every step: no step spans a reset
    f = figures("pump_steps_recentred.txt")
    assert f["up_gain_mv_per_ps"] == pytest.approx(0.40, rel=1e-3)
    assert f["down_gain_mv_per_ps"] == pytest.approx(0.38, rel=1e-3)
    assert f["gain_mismatch_mid_pct"] == pytest.approx(5.128, abs=0.01)
    assert f["gain_mismatch_low_pct"] == pytest.approx(-2.532, abs=0.01)
    assert f["up_gain_high_mv_per_ps"] == pytest.approx(0.40, rel=1e-3)
    assert f["zero_step_mv"] == pytest.approx(0.5, rel=1e-3)


def test_cycles_across_a_reset_are_left_out():
    steps = pump.cycles(pump.read_wrdata(CASES / "pump_steps_recentred.txt"))
    plain = pump.cycles(pump.read_wrdata(CASES / "pump_steps.txt"))
    # the tagged cycles are those of the plain record: no step is the clearing of the charge
    mine = [x for x in steps if x[0]]
    theirs = [x for x in plain if x[0]]
    assert len(mine) == len(theirs) == 72
    for (k, s, d), (k2, s2, d2) in zip(mine, theirs):
        assert k == k2 and s == pytest.approx(s2, abs=1e-15) and d == pytest.approx(d2, abs=1e-7)
    # and the two cycles of each reset are gone: the settle cycle and the walks are left
    assert len(steps) == len(plain) + 6 * 1 + 12 * (1 + 3)


def test_worst_level_in_both_orders():
    assert figures("pump_steps.txt")["gain_mismatch_pct"] == pytest.approx(5.128, abs=0.01)
    assert figures("pump_steps_low.txt")["gain_mismatch_pct"] == pytest.approx(-5.128, abs=0.01)


def test_tail_of_a_step_counts():
    # 5 % of each step lands in the next cycle: the gain is whole only if the tail is summed
    f = figures("pump_steps.txt")
    assert f["up_gain_high_mv_per_ps"] == pytest.approx(0.40, rel=1e-3)


def test_swapped_edges_fail():
    # A7 and B7 swapped: every step moves VINT against its skew, so both slopes are negative
    cols = pump.read_wrdata(CASES / "pump_steps.txt")
    cols["v(a7)"], cols["v(b7)"] = cols["v(b7)"], cols["v(a7)"]
    with pytest.raises(pump.PumpError):
        pump.fit(pump.cycles(cols))


def test_factor_two_in_charge_shows():
    cols = pump.read_wrdata(CASES / "pump_steps.txt")
    cols["vcint"] = [2 * v for v in cols["vcint"]]
    f = pump.fit(pump.cycles(cols))
    assert f["up_gain_mv_per_ps"] == pytest.approx(0.80, rel=1e-3)
    assert f["gain_mismatch_mid_pct"] == pytest.approx(5.128, abs=0.01)


def test_sign_error_fails():
    cols = pump.read_wrdata(CASES / "pump_steps.txt")
    cols["vcint"] = [-v for v in cols["vcint"]]
    with pytest.raises(pump.PumpError):
        pump.fit(pump.cycles(cols))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.read_wrdata(tmp_path / "pfdcp_gain.txt")
    assert pump.main(["pump", str(tmp_path)]) == 1


def test_garbled_and_cut_input_fails(tmp_path):
    text = (CASES / "pump_steps.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(text[:200] + ["1e-9 1.2 0 0 x 0 0"] + text[201:]) + "\n")
    with pytest.raises(pump.PumpError):
        pump.read_wrdata(garbled)
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(line.rsplit(" ", 1)[0] for line in text) + "\n")
    with pytest.raises(pump.PumpError):
        pump.read_wrdata(missing)
    # record cut inside the low level: its DN side has fewer than three steps
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[:560]) + "\n")
    with pytest.raises(pump.PumpError):
        pump.fit(pump.cycles(pump.read_wrdata(cut)))
