"""Tests of gtmeas.tdc."""

from pathlib import Path

import pytest

from gtmeas import tdc

CASES = Path(__file__).parent / "cases"
DK = (2400, 2450, 2500, 2550, 2600, 2650, 2700)


def case(name: str) -> Path:
    return CASES / f"tdc_{name}.txt"


def run(zero: str = "zero", m150: str = "m150", p150: str = "p150", **kw) -> dict:
    return tdc.measure(case(m150), case(zero), case(p150), **kw)


def test_scale_of_a_word():
    # 10 ns / (2 * 16 * 2^14 * 48): 354816 counts (code 5 of 7, d = 2464) read 140.99 ps.
    assert tdc.word_ps(354816) == pytest.approx(140.99, abs=0.01)
    assert tdc.word_ps(-25166) == pytest.approx(-10.0, abs=0.001)


def test_known_answer():
    r = run(dk=DK)
    assert r["offset_ps"] == pytest.approx(5.0, abs=0.001)
    assert r["err_m150_ps"] == pytest.approx(-2.5, abs=0.002)
    assert r["err_p150_ps"] == pytest.approx(3.0, abs=0.002)


def test_swapped_runs_are_not_small():
    # The -150 and +150 runs given the other way round: errors near -/+300 ps.
    r = run(m150="p150", p150="m150")
    assert r["err_m150_ps"] == pytest.approx(300.0, abs=4.0)
    assert r["err_p150_ps"] == pytest.approx(-300.0, abs=4.0)


def test_worst_in_both_orders():
    assert tdc.worst([1.0, -3.0]) == -3.0
    assert tdc.worst([-3.0, 1.0]) == -3.0
    assert tdc.worst([-1.0, 3.0]) == 3.0
    assert tdc.worst([3.0, -1.0]) == 3.0


def test_frames_asked_for():
    # One frame each: the zero run's first reading (3.0 ps) becomes the offset.
    r = run(frames=1)
    assert r["offset_ps"] == pytest.approx(3.0, abs=0.001)
    assert r["err_m150_ps"] == pytest.approx(1.0 + 2.0, abs=0.002)
    assert r["err_p150_ps"] == pytest.approx(-2.0 + 2.0, abs=0.002)


@pytest.mark.parametrize("name, text", [
    ("garbled", "not integers"),
    ("valid_low", "VALID low"),
    ("missing_frame", "did not toggle"),
    ("gap", "unequal frame spacing"),
    ("short", "3 valid frames, 4 needed"),
])
def test_bad_zero_run_refused(name, text):
    with pytest.raises(tdc.FrameError, match=text):
        run(zero=name)


def test_bad_skew_run_refused():
    with pytest.raises(tdc.FrameError, match="did not toggle"):
        run(p150="missing_frame")


def test_missing_file_refused(tmp_path):
    with pytest.raises(tdc.FrameError, match="cannot read"):
        tdc.measure(case("m150"), tmp_path / "none.txt", case("p150"))


def test_dk_mismatch_refused():
    with pytest.raises(tdc.FrameError, match="differ"):
        run(zero="dk_other")
    with pytest.raises(tdc.FrameError, match="differ"):
        run(dk=(2464,) * 7)


def test_cut_line_and_header_refused(tmp_path):
    text = case("zero").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[:5])[:-3])  # last line cut short, no newline
    with pytest.raises(tdc.FrameError, match="incomplete"):
        tdc.read_frames(cut)
    fields = tmp_path / "fields.txt"
    fields.write_text("\n".join(text[:4] + ["641061 393061 1 0 17616"]) + "\n")
    with pytest.raises(tdc.FrameError, match="5 fields"):
        tdc.read_frames(fields)
    nohead = tmp_path / "nohead.txt"
    nohead.write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(tdc.FrameError, match="header"):
        tdc.read_frames(nohead)


def test_selftest_file_check():
    # Code 5 of 7 with the unequal d_k: RAW 240, WORD 48 * (2 * 12500 - 17850) = 343200.
    assert tdc.check(case("cosim_selftest"), 240, 343200, 5, DK) == 5
    with pytest.raises(tdc.FrameError, match="differ from raw"):
        tdc.check(case("cosim_selftest"), 240, 391200, 5, DK)   # Q bits reversed
    with pytest.raises(tdc.FrameError, match="words, 6 expected"):
        tdc.check(case("cosim_selftest"), 240, 343200, 6, DK)


def test_cli(capsys):
    assert tdc.main(["measure", "--m150", str(case("m150")), "--zero", str(case("zero")),
                     "--p150", str(case("p150"))]) == 0
    out = capsys.readouterr().out
    assert "err_m150_ps = -2.50" in out and "err_p150_ps = 3.00" in out
    assert tdc.main(["measure", "--m150", str(case("m150")), "--zero", str(case("short")),
                     "--p150", str(case("p150"))]) == 1


def test_skew_runs_over_one_frame():
    # The offset over 4 zero frames, each skew run read over its first frame only.
    r4 = run(dk=DK)
    r1 = run(dk=DK, skew_frames=1)
    assert r1["offset_ps"] == pytest.approx(r4["offset_ps"], abs=1e-9)
    # one frame can only be as bad as the worst of four, never worse
    assert abs(r1["err_m150_ps"]) <= abs(r4["err_m150_ps"]) + 1e-9
    assert abs(r1["err_p150_ps"]) <= abs(r4["err_p150_ps"]) + 1e-9


def _frame(start_ps: int) -> tdc.Frame:
    return tdc.Frame(start_ps + 51 * 4000, start_ps, 1, 1, 240, 0)


def _edges(codes, first_ps=0):
    return [((first_ps + 4000 * n) * 1e-12, c) for n, c in enumerate(codes)]


def test_code_spans_known_answer():
    # two frames: 5/6 alternating (spread 1), then one excursion to 3 (spread 3)
    codes = [5, 6] * 24 + [6, 5] * 10 + [3] + [5] * 27
    spans = tdc.code_spans([_frame(0), _frame(48 * 4000)], _edges(codes))
    assert spans == [1, 3]


def test_code_spans_window_is_the_frame():
    # codes outside the frame (before and after) do not count
    codes = [0] * 5 + [4] * 48 + [7] * 5
    assert tdc.code_spans([_frame(5 * 4000)], _edges(codes)) == [0]


def test_code_spans_refuse_a_short_waveform():
    with pytest.raises(tdc.FrameError, match="sampled codes"):
        tdc.code_spans([_frame(0)], _edges([4] * 30))
