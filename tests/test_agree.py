"""Model against transistors: gtmeas.agree."""
import pytest

from gtmeas import agree, model

CASES = "tests/cases"
DK = [2500] * 7
HEADER = model.HEADER + "\n"


def test_difference_known_answer():
    # cell 1 in path a every cycle, the rest half the time: 2 * 2500 * 24 counts of 38.147 fs
    frames = [[48, 24, 24, 24, 24, 24, 24]]
    assert agree.difference_ps(frames, 10.0, DK) == pytest.approx(37.684, abs=1e-3)


def test_difference_sign():
    frames = [[48, 24, 24, 24, 24, 24, 24]]
    assert agree.difference_ps(frames, 57.684, DK) == pytest.approx(-10.0, abs=1e-3)


def test_transistor_reading():
    reading, dk = agree.transistor_ps(f"{CASES}/tdc_m150.txt", 1)
    assert reading == pytest.approx(-362388 * 10000 / (2 * 16 * 2**14 * 48), rel=1e-9)
    assert dk == (2400, 2450, 2500, 2550, 2600, 2650, 2700)


def test_transistor_mean_of_frames():
    reading, _dk = agree.transistor_ps(f"{CASES}/tdc_m150.txt", 2)
    words = (-362388 - 371196) / 2
    assert reading == pytest.approx(words * 10000 / (2 * 16 * 2**14 * 48), rel=1e-9)


def write(tmp_path, body):
    p = tmp_path / "frames.txt"
    p.write_text(HEADER + body)
    return p


def test_model_frames_read(tmp_path):
    p = write(tmp_path, "-150 0 1 2 3 4 5 6 7\n-150 1 7 6 5 4 3 2 1\n")
    assert agree.read_frames(p, -150, 2) == [[1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1]]


def test_model_frames_other_skew_fails(tmp_path):
    p = write(tmp_path, "150 0 1 2 3 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, -150, 1)


def test_model_frames_too_few_fail(tmp_path):
    p = write(tmp_path, "0 0 1 2 3 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 4)


def test_model_frames_garbled_fail(tmp_path):
    p = write(tmp_path, "0 0 1 2 x 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 1)


def test_model_frames_count_out_of_range_fails(tmp_path):
    p = write(tmp_path, "0 0 1 2 49 4 5 6 7\n")
    with pytest.raises(agree.AgreeError):
        agree.read_frames(p, 0, 1)


def test_model_frames_missing_file_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.read_frames(tmp_path / "none.txt", 0, 1)
