"""Tests of gtmeas.cal."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from gtmeas import cal, corerun, wake

CASES = Path(__file__).parent / "cases"
SYNTH = CASES / "cal_synth"
T = 10e-9 / (16 * 2 ** 14)          # one count of R, in seconds

_spec = importlib.util.spec_from_file_location("make_cal_synth", CASES / "make_cal_synth.py")
make = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make)


def per(counts):
    """Periods whose counts are exactly these integers (half a count above, so floor is exact)."""
    return [(r + 0.5) * T for r in counts]


def figures_of(out):
    return dict(line.split(" = ") for line in out.strip().splitlines())


def test_count_of_a_period():
    # 16 * 2^14 * 1 ns / 10 ns = 26214.4
    assert cal.count(1e-9) == 26214
    assert cal.count(2e-9) == 52428


def test_figures_known_answer():
    delta = [k * 100e-12 for k in range(8)]                 # equal steps, span 700 ps
    ra = [100000 + 60 * k for k in range(8)]
    rb = [100000 + 40 * (7 - k) for k in range(8)]          # d_k = 60 + 40 = 100 each
    fig = dict(cal.figures(delta, per(ra), per(rb)))
    assert fig["sum_ps"] == pytest.approx(350.0)            # half the span, not the span
    for k in range(1, 8):
        assert fig["share%d_err_pct" % k] == pytest.approx(0.0, abs=1e-9)
        assert fig["d%d" % k] == 100


def test_figures_one_cell_long():
    # cell 3 counts 102 instead of 100: share 102/702 against 1/7
    delta = [k * 100e-12 for k in range(8)]
    ra = [100000 + 60 * k + (2 if k >= 3 else 0) for k in range(8)]
    rb = [100000 + 40 * (7 - k) for k in range(8)]
    fig = dict(cal.figures(delta, per(ra), per(rb)))
    assert fig["share3_err_pct"] == pytest.approx(100 * (102 / 702 * 7 - 1), abs=1e-9)   # +1.709
    assert fig["share1_err_pct"] == pytest.approx(100 * (100 / 702 * 7 - 1), abs=1e-9)   # -0.285
    assert fig["share3_err_pct"] > 1.7 and fig["share1_err_pct"] < -0.28


def test_figures_uneven_direct_steps():
    # direct steps 80..140 ps; counts in proportion: every error zero, unlike equal shares
    steps = [80, 90, 100, 110, 120, 130, 140]
    delta = [0.0]
    for s in steps:
        delta.append(delta[-1] + s * 1e-12)
    ra = [200000]
    for s in steps:
        ra.append(ra[-1] + 10 * s)                           # all of d_k from path a
    rb = [150000] * 8
    fig = dict(cal.figures(delta, per(ra), per(rb)))
    assert fig["sum_ps"] == pytest.approx(385.0)
    for k in range(1, 8):
        assert fig["share%d_err_pct" % k] == pytest.approx(0.0, abs=1e-9)


def test_figures_swapped_paths_raise():
    delta = [-k * 100e-12 for k in range(8)]                # A7 and B7 swapped: span negative
    with pytest.raises(cal.CalError):
        cal.figures(delta, per([1000 + k for k in range(8)]), per([1000 - k for k in range(8)]))


def test_figures_swapped_osc_paths_raise():
    delta = [k * 100e-12 for k in range(8)]
    ra = [100000 - 60 * k for k in range(8)]                # Pa falling with D: sign error upstream
    rb = [100000 + 40 * k for k in range(8)]
    with pytest.raises(cal.CalError):
        cal.figures(delta, per(ra), per(rb))


def test_registers_known_answer():
    ra = [100000 + 60 * k for k in range(8)]
    rb = [100000 + 40 * (7 - k) + (5 if k >= 4 else 0) for k in range(8)]
    # cell 4 loses 5 counts of path b's fall: d4 = 60 + 40 - 5
    assert cal.registers(per(ra), per(rb)) == [100, 100, 100, 95, 100, 100, 100]


def test_oscillator_delta_known_answer():
    dk = [2600, 2500, 2700, 2600, 2600, 2400, 2800]
    lv = cal.oscillator_delta(dk)
    total = sum(dk) * T
    assert lv[0] == pytest.approx(-total / 2, abs=1e-18)
    assert lv[7] == pytest.approx(total / 2, abs=1e-18)
    for k in range(1, 8):
        assert lv[k] - lv[k - 1] == pytest.approx(dk[k - 1] * T, abs=1e-18)   # one count each
    assert lv[3] - lv[2] > lv[2] - lv[1]                                      # steps in order


def test_oscillator_delta_stands_in_for_direct_in_wake_levels():
    # The wake bench's levels depend only on the steps of Delta: the oscillator-derived levels
    # give the same codes as direct ones with the same steps and any constant offset.
    dk = [2464, 2461, 2460, 2441, 2459, 2452, 2463]
    osc = [v * 1e12 for v in cal.oscillator_delta(dk)]
    direct = [v + 37.5 for v in osc]
    tails = {150.0: [5, 6, 5, 6, 6], -150.0: [1, 2, 2, 1, 1]}
    for skew in (150.0, -150.0):
        assert wake.run_levels(osc, skew, tails) == wake.run_levels(direct, skew, tails)
    # the steps themselves matter: halved steps move the levels
    half = [v / 2 for v in osc]
    assert wake.run_levels(half, 150.0, tails) != wake.run_levels(osc, 150.0, tails)


def test_crossings_rising_and_falling():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    x = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert cal.crossings(t, x, 0.25, True) == [pytest.approx(0.25)]
    assert cal.crossings(t, x, 0.25, False) == [pytest.approx(2.75)]
    assert cal.crossings(t, x, 0.25, True, t0=0.5) == []


def test_direct_delta_skips_the_first_edges():
    cols = cal.read_setting(str(SYNTH), "direct3")
    delta, used = cal.direct_delta(cols)
    assert delta == pytest.approx(270e-12, abs=1e-15)       # not 270 + (60 + 20 + 8) / 7
    assert len(used) == 4
    assert used[0] == pytest.approx(12.5e-9, abs=1e-13)     # the fourth CLK1 edge


def test_direct_delta_sign():
    # A7 before B7 reads negative: the swapped paths show as a negative Delta
    delta, _used = cal.direct_delta(cal.read_setting(str(SYNTH), "direct0"))
    assert delta == pytest.approx(-30e-12, abs=1e-15)


def test_direct_delta_too_few_edges(tmp_path):
    lines = (SYNTH / "direct2.txt").read_text().splitlines()
    cut = lines[:1] + [ln for ln in lines[1:] if float(ln.split()[0]) < 16e-9]
    (tmp_path / "direct2.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(cal.CalError):
        cal.direct_delta(cal.read_setting(str(tmp_path), "direct2"))


def test_measure_synthetic_run():
    delta, per_, laps = cal.measure(str(SYNTH))
    for d in range(8):
        assert delta[d] == pytest.approx((100 * d - 30) * 1e-12, abs=1e-15)
        assert per_["pa%d" % d] == pytest.approx((1000 + 40 * d) * 1e-12, abs=1e-15)
        assert per_["pb%d" % d] == pytest.approx((1000 + 60 * (7 - d)) * 1e-12, abs=1e-15)
        assert laps["pa%d" % d] == 18          # 20 laps less the two discarded
    assert cal.short_settings(per_, laps) == []


def test_measure_oscillator_only(tmp_path):
    # the tdc and wake benches' run writes no direct settings
    make.write_run(str(tmp_path), skip=["direct%d" % d for d in range(8)])
    delta, per_, _laps = cal.measure(str(tmp_path), direct=False)
    assert delta is None
    assert per_["pb0"] == pytest.approx(1420e-12, abs=1e-15)
    with pytest.raises(cal.CalError):
        cal.measure(str(tmp_path))


def test_run_prints_figures(capsys):
    cal.run(str(SYNTH))
    out = figures_of(capsys.readouterr().out)
    assert float(out["sum_ps"]) == pytest.approx(350.0)
    assert float(out["delta0_ps"]) == pytest.approx(-30.0)
    assert float(out["pa7_ps"]) == pytest.approx(1280.0)
    assert float(out["pb0_ps"]) == pytest.approx(1420.0)
    for k in range(1, 8):
        assert abs(float(out["share%d_err_pct" % k])) < 0.05      # count rounding only
    assert float(out["rx_high_ns"]) == pytest.approx(2.0, abs=1e-6)


def test_missing_run_fails(tmp_path):
    assert cal.main([str(tmp_path)]) == 1
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_missing_setting_fails(tmp_path):
    make.write_run(str(tmp_path), skip=["pb4"])
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    shutil.copytree(SYNTH, tmp_path, dirs_exist_ok=True)
    text = (SYNTH / "pa3.txt").read_text().splitlines()
    text[20] = text[20].replace("1.200000", "1.2x0000", 1)
    (tmp_path / "pa3.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_missing_column_fails(tmp_path):
    shutil.copytree(SYNTH, tmp_path, dirs_exist_ok=True)
    lines = (SYNTH / "pa1.txt").read_text().splitlines()
    cut = [" ".join(ln.split()[:5] + ln.split()[6:]) for ln in lines]   # drop v(osc_en)
    (tmp_path / "pa1.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_stopped_oscillator_fails(tmp_path, capsys):
    # Pb(3) dies after 8 edges (5 laps after the discarded two, 4 used): the run fails
    make.write_run(str(tmp_path), stop_after={"pb3": 8})
    assert cal.main([str(tmp_path)]) == 1
    out = figures_of(capsys.readouterr().out)
    assert out["laps_pb3"] == "4"
    assert "pb3_ps" not in out
    assert "share1_err_pct" not in out


def test_too_few_laps_fail(tmp_path, capsys):
    # Pa(6) runs to the end, but 15 laps after the discarded ones give 14 used, too few
    make.write_run(str(tmp_path), laps={"pa6": 17})
    assert cal.main([str(tmp_path)]) == 1
    out = figures_of(capsys.readouterr().out)
    assert out["laps_pa6"] == "14"
    assert float(out["pa6_ps"]) == pytest.approx(1240.0)


def test_rx_high_known_answer_and_early_pulses(tmp_path):
    # receiver 1 high 2.6 ns in the fifth cycle of direct5, and 3.5 ns in the first cycle of
    # direct2, which comes before the averaged edges and is not counted
    long1 = [2.0e-9] * 4 + [2.6e-9] + [2.0e-9] * 2
    early = [3.5e-9] + [2.0e-9] * 6
    make.write_run(str(tmp_path), rx1_high={"direct5": long1, "direct2": early})
    high = cal.rx_high(str(tmp_path))
    assert high[0] == pytest.approx(2.6e-9, abs=1e-13)
    assert high[1] == pytest.approx(2.0e-9, abs=1e-13)


def test_rx_high_both_orders(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    make.write_run(str(a), rx1_high={"direct1": [2.2e-9] * 7}, rx2_high={"direct1": [2.9e-9] * 7})
    make.write_run(str(b), rx1_high={"direct1": [2.9e-9] * 7}, rx2_high={"direct1": [2.2e-9] * 7})
    assert cal.rx_high(str(a)) == pytest.approx([2.2e-9, 2.9e-9], abs=1e-13)
    assert cal.rx_high(str(b)) == pytest.approx([2.9e-9, 2.2e-9], abs=1e-13)


def test_rx_missing_column_fails(tmp_path):
    shutil.copytree(SYNTH, tmp_path, dirs_exist_ok=True)
    lines = (SYNTH / "direct4.txt").read_text().splitlines()
    cut = [" ".join(ln.split()[:7]) for ln in lines]                   # drop v(xdl.rx2)
    (tmp_path / "direct4.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(cal.CalError):
        cal.rx_high(str(tmp_path))


def test_oscillator_deck_turns_the_direct_part_off():
    text = (Path(__file__).parent.parent / "benches" / "cal.sp").read_text()
    osc = corerun.oscillator_deck(text)
    assert "let direct = 0" in osc and "let direct = 1" not in osc
    with pytest.raises(cal.CalError):
        corerun.oscillator_deck(text.replace("let direct = 1", "let direct=1"))


def test_alternating_laps_average_over_an_even_count(tmp_path):
    # 1000 and 1010 ps laps in turn, 17 laps after the discarded two: the mean of 16 is 1005 ps,
    # where all 17 would read 1005.3 ps
    edges = [make.EN_RISE + make.FIRST_LAP]
    for n in range(19):
        edges.append(edges[-1] + (1000e-12 if n % 2 == 0 else 1010e-12))
    path = tmp_path / "pa0.txt"
    make.write(str(path), {"v(osc_en)": make.step(make.EN_RISE), "v(a7)": make.pulses(edges, 0.1e-9)},
               edges[-1] + 0.5e-9)
    p, laps = cal.loop_period(cal.read_setting(str(tmp_path), "pa0"), "v(a7)")
    assert laps == 16
    assert p == pytest.approx(1005e-12, abs=1e-16)
