"""Tests of gtmeas.wake: known answers, both orders, missing and garbled input."""

from pathlib import Path

import pytest

from gtmeas import wake

CASES = Path(__file__).parent / "cases"
# Delta(D) for a line of 7 cells of 47 ps and no offset: -329, -235, .., +329 ps
DELTA = [(2 * d - 7) * 47 for d in range(8)]


def stream(codes, rst_until=0, period=4e-9):
    """Edges as sample_codes gives them: one per cycle, INT_RST high for the first edges."""
    return [((n + 1) * period, c, n < rst_until) for n, c in enumerate(codes)]


def test_levels_known():
    # T = +150: Delta(5) = 141 < 150 < Delta(6) = 235 -> codes 5 and 6
    assert wake.levels(DELTA, 150.0) == (5, 6)
    # T = -150: Delta(1) = -235 < -150 < Delta(2) = -141 -> codes 1 and 2
    assert wake.levels(DELTA, -150.0) == (1, 2)


def test_levels_refuse_out_of_range_and_unsorted():
    with pytest.raises(wake.WakeError):
        wake.levels(DELTA, 400.0)
    with pytest.raises(wake.WakeError):
        wake.levels(DELTA, -400.0)
    with pytest.raises(wake.WakeError):
        wake.levels(list(reversed(DELTA)), 0.0)


def test_wake_known_answer():
    # INT_RST for 30 edges at code 4, a climb 4, 5, then 5/6 for good: settled from edge 31
    codes = [4] * 30 + [4, 5, 6, 5, 6, 5] + [6, 5] * 20
    w = wake.wake_time(stream(codes, rst_until=30), (5, 6), t_release=2e-9)
    assert w == pytest.approx(32 * 4e-9 - 2e-9)


def test_codes_during_int_rst_do_not_count():
    # levels 3/4 would be met by the reset code; INT_RST high must keep them out
    codes = [4, 3] * 20 + [3, 4] * 20
    w = wake.wake_time(stream(codes, rst_until=40), (3, 4), t_release=0.0)
    assert w == pytest.approx(41 * 4e-9)


def test_never_settles():
    # a pump that never starts: the code stays at the reset level, far from 5/6
    assert wake.wake_time(stream([4] * 80), (5, 6), 0.0) is None


def test_a_late_excursion_restarts_the_count():
    # 10 good codes, one 7, then good for good: the count starts again after the 7
    codes = [5, 6] * 5 + [7] + [6, 5] * 10
    w = wake.wake_time(stream(codes), (5, 6), 0.0)
    assert w == pytest.approx(12 * 4e-9)


def test_sample_codes_reads_before_the_edge():
    cols = {"time": [0, 1e-9, 2e-9, 3e-9], "v(clk1)": [0, 0, 1.2, 1.2],
            "v(int_rst)": [0, 0, 0, 0]}
    for k in range(1, 8):
        # Q1..Q3 high before the edge, all high after it
        cols[f"v(q{k})"] = [1.2 if k <= 3 else 0, 1.2 if k <= 3 else 0, 1.2, 1.2]
    assert wake.sample_codes(cols, 0.6) == [(2e-9, 3, False)]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(wake.WakeError, match="cannot read"):
        wake.read_core(tmp_path / "none.txt")
    with pytest.raises(wake.WakeError, match="not numbers"):
        wake.read_core(CASES / "wake_garbled.txt")
    with pytest.raises(wake.WakeError, match="header lacks"):
        wake.read_core(CASES / "wake_noclk.txt")


def test_run_levels_follow_the_loop_offset():
    # a loop offset of +20 ps: at +150 the loop holds T - 20 = 130 (codes 4/5, Delta 47..141)
    # and at -150 it holds -170 (codes 1/2); the mean reading -20 gives the offset back
    tails = {150.0: [4, 5] * 8 + [5, 5], -150.0: [1, 2] * 8 + [2, 1]}
    r_plus = wake.reading_ps(DELTA, tails[150.0])
    r_minus = wake.reading_ps(DELTA, tails[-150.0])
    assert r_plus == pytest.approx((47 * 8 + 141 * 10) / 18)
    assert wake.run_levels(DELTA, 150.0, tails) == wake.levels(DELTA, 150.0 + (r_plus + r_minus) / 2)
    assert wake.run_levels(DELTA, 150.0, tails) == (4, 5)
    assert wake.run_levels(DELTA, -150.0, tails) == (1, 2)


def test_run_levels_of_a_dead_line_stay_on_the_skew():
    # codes that do not depend on the skew (both runs at 3/4) give offset 0: levels of +-150
    tails = {150.0: [3, 4] * 8, -150.0: [3, 4] * 8}
    assert wake.run_levels(DELTA, 150.0, tails) == (5, 6)
    assert wake.run_levels(DELTA, -150.0, tails) == (1, 2)


def test_run_levels_refuse_missing_runs_and_bad_codes():
    with pytest.raises(wake.WakeError):
        wake.run_levels(DELTA, 150.0, {150.0: [5, 6]})
    with pytest.raises(wake.WakeError):
        wake.run_levels(DELTA, 150.0, {150.0: [5, 6], -150.0: []})
    with pytest.raises(wake.WakeError):
        wake.run_levels(DELTA, 150.0, {150.0: [5, 9], -150.0: [1, 2]})


def test_main_usage_and_missing_file(tmp_path, capsys):
    # wrong argument count: the usage line, exit 2
    assert wake.main([]) == 2
    err = capsys.readouterr().err.strip()
    assert err == wake.USAGE
    assert err.startswith("Usage: python3 -m gtmeas.wake CORE_TXT T_PS T_RELEASE_NS")

    # a core file that is not there fails
    delta = ",".join(str(d) for d in DELTA)
    assert wake.main([str(tmp_path / "core.txt"), "150", "20", delta]) == 1
