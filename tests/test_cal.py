"""Tests of gtmeas.cal.

tests/cases/cal_synth/cal.txt is a synthetic run (20 ps linear edges, VDDA 1.2 V) written with
Delta(D) = 100 D - 30 ps, Pa(D) = 1000 + 40 D ps, Pb(D) = 1000 + 60 (7 - D) ps, each loop pulse
starting 0.3 ns after OSC_EN rises, and both receiver outputs a copy of CLK1 (2.0 ns high); so
sum_ps = 350, every code step is 1/7 of the span, and each
d_k is 2621 or 2622 counts (16 * 2^14 * 100 ps / 10 ns = 2621.44).
"""

import math
import shutil
from pathlib import Path

import pytest

from gtmeas import cal

CASES = Path(__file__).parent / "cases"
SYNTH = CASES / "cal_synth"
T = 10e-9 / (16 * 2 ** 14)          # one count of R, in seconds


def per(counts):
    """Periods whose counts are exactly these integers (half a count above, so floor is exact)."""
    return [(r + 0.5) * T for r in counts]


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


def test_crossings_rising_and_falling():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    x = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert cal.crossings(t, x, 0.25, True) == [pytest.approx(0.25)]
    assert cal.crossings(t, x, 0.25, False) == [pytest.approx(2.75)]
    assert cal.crossings(t, x, 0.25, True, t0=0.5) == []


def test_measure_synthetic_run():
    delta, per_, laps = cal.measure(cal.read_wrdata(str(SYNTH / "cal.txt")))
    for d in range(8):
        assert delta[d] == pytest.approx((100 * d - 30) * 1e-12, abs=1e-15)
        assert per_[8 + d] == pytest.approx((1000 + 40 * d) * 1e-12, abs=1e-15)
        assert per_[16 + d] == pytest.approx((1000 + 60 * (7 - d)) * 1e-12, abs=1e-15)
    assert laps[8] == 20          # pulses at 0.3 + n ns, n = 0..19, inside the 20 ns window
    assert laps[16] == 14         # Pb(0) = 1.42 ns: 0.3 + 1.42 n < 20, n = 0..13


def test_run_prints_figures(capsys):
    cal.run(str(SYNTH))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(out["sum_ps"]) == pytest.approx(350.0)
    assert float(out["pa7_ps"]) == pytest.approx(1280.0)
    assert float(out["pb0_ps"]) == pytest.approx(1420.0)
    for k in range(1, 8):
        assert abs(float(out["share%d_err_pct" % k])) < 0.05      # count rounding only
    assert float(out["rx_high_ns"]) == pytest.approx(2.0, abs=1e-6)


def test_missing_run_fails(tmp_path):
    assert cal.main([str(tmp_path)]) == 1
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    text = (SYNTH / "cal.txt").read_text().splitlines()
    text[100] = text[100].replace("1.2000", "1.2x00")
    (tmp_path / "cal.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_missing_column_fails(tmp_path):
    lines = (SYNTH / "cal.txt").read_text().splitlines()
    cut = [" ".join(l.split()[:6] + l.split()[7:]) for l in lines]   # drop v(osc_en)
    (tmp_path / "cal.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(cal.CalError):
        cal.run(str(tmp_path))


def test_stopped_oscillator_fails(tmp_path, capsys):
    # Pb(3) never oscillates: the loop node stays low in tag 19; laps print 0 and the run fails
    lines = (SYNTH / "cal.txt").read_text().splitlines()
    out = [lines[0]]
    for l in lines[1:]:
        f = l.split()
        if int(round(float(f[5]))) == 19:
            f[3] = "0.000000"
        out.append(" ".join(f))
    (tmp_path / "cal.txt").write_text("\n".join(out) + "\n")
    assert cal.main([str(tmp_path)]) == 1
    assert "laps_pb3 = 0" in capsys.readouterr().out


def pulse_cols(osc_edges):
    """In-memory run: 24 settings of 22 ns each; direct settings D have CLK1 at +1 ns, A7 at
    +1.1 ns + 50 D ps, B7 at +1.1 ns; oscillator setting s has OSC_EN high from +1 ns to +21 ns
    and 10 ps wide loop pulses (20 ps edges) at the times osc_edges(s) gives, relative to OSC_EN."""
    ev = []                                   # (time, column, value) steps with 20 ps ramps

    def pulse(col, t0, width=100e-12):
        ev.append((t0 - 10e-12, col, 0.0)); ev.append((t0 + 10e-12, col, 1.2))
        ev.append((t0 + width - 10e-12, col, 1.2)); ev.append((t0 + width + 10e-12, col, 0.0))

    for s in range(24):
        base = 22e-9 * s
        ev.append((base + 1e-12, 'v(tag)', float(s)))
        if s < 8:
            pulse('v(clk1)', base + 1e-9, 1e-9)
            pulse('v(a7)', base + 1.1e-9 + 50e-12 * s, 1e-9)
            pulse('v(b7)', base + 1.1e-9, 1e-9)
        else:
            ev.append((base + 0.99e-9, 'v(osc_en)', 0.0)); ev.append((base + 1.01e-9, 'v(osc_en)', 1.2))
            ev.append((base + 20.99e-9, 'v(osc_en)', 1.2)); ev.append((base + 21.01e-9, 'v(osc_en)', 0.0))
            node = 'v(a7)' if s < 16 else 'v(b7)'
            for e in osc_edges(s):
                pulse(node, base + 1e-9 + e)
    names = ['v(vdda)', 'v(a7)', 'v(b7)', 'v(clk1)', 'v(tag)', 'v(osc_en)']
    cur = {n: 0.0 for n in names}
    cur['v(vdda)'] = 1.2
    cols = {n: [] for n in ['time'] + names}
    cols['time'].append(0.0)
    for n in names:
        cols[n].append(cur[n])
    for t, n, v in sorted(ev):
        for m in names:                       # hold every column to t, then step this one
            cols[m].append(cur[m])
        cols['time'].append(t)
        cur[n] = v
        cols['time'].append(t + 1e-15)
        for m in names:
            cols[m].append(cur[m])
    return cols


def test_period_is_the_settled_end_of_the_window():
    # Pa(0): the first 6 laps run at 1.2 ns, then 1.0 ns to the end; other settings 1.1 ns
    def edges(s):
        if s == 8:
            e = [0.3e-9 + 1.2e-9 * n for n in range(7)]
            return e + [e[-1] + 1.0e-9 * n for n in range(1, 13)]
        return [0.3e-9 + 1.1e-9 * n for n in range(17)]
    delta, per_, laps = cal.measure(pulse_cols(edges))
    assert per_[8] == pytest.approx(1.0e-9, abs=1e-15)      # not 1.2 ns, not a mix
    assert per_[9] == pytest.approx(1.1e-9, abs=1e-15)
    assert delta[3] == pytest.approx(150e-12, abs=1e-15)


def test_loop_that_dies_in_the_window_is_stopped():
    # Pb(2) runs 8 laps of 1.1 ns and stops 10 ns before OSC_EN falls; Pb(3) runs to the end
    def edges(s):
        n = 8 if s == 18 else 17
        return [0.3e-9 + 1.1e-9 * k for k in range(n)]
    delta, per_, laps = cal.measure(pulse_cols(edges))
    assert per_[18] is None
    assert laps[18] == 8
    assert per_[19] == pytest.approx(1.1e-9, abs=1e-15)


def rx_cols(high1, high2, stuck=None):
    """Direct part only: 8 settings of 8 ns, two 4 ns cycles each, receivers rising at 1 ns of
    each cycle with 20 ps edges; receiver K high highK(n) ns in cycle n; stuck = K holds it high."""
    t, tag, rx1, rx2 = [], [], [], []
    highs = (high1, high2)
    for n in range(16):
        base = 4e-9 * n
        pts = [0.0, 0.99e-9, 1.01e-9]
        for h in highs:
            pts += [0.99e-9 + h(n) * 1e-9, 1.01e-9 + h(n) * 1e-9]
        for p in sorted(set(pts)):
            tt = base + p
            t.append(tt)
            tag.append(float(n // 2))
            vals = []
            for k, h in enumerate(highs, 1):
                r, f = base + 1e-9, base + 1e-9 + h(n) * 1e-9
                up = min(max((tt - r + 10e-12) / 20e-12, 0.0), 1.0)
                down = min(max((tt - f + 10e-12) / 20e-12, 0.0), 1.0)
                v = 1.2 * (up - down)
                if stuck == k and tt > 1.1e-9:
                    v = 1.2
                vals.append(v)
            rx1.append(vals[0])
            rx2.append(vals[1])
    return {'time': t, 'v(vdda)': [1.2] * len(t), 'v(tag)': tag,
            'v(xdl.rx1)': rx1, 'v(xdl.rx2)': rx2}


def test_rx_high_known_answer():
    # receiver 1 high 2.6 ns except 3.1 ns in cycle 9; receiver 2 high 2.0 ns
    high = cal.rx_high(rx_cols(lambda n: 3.1 if n == 9 else 2.6, lambda n: 2.0))
    assert high[0] == pytest.approx(3.1e-9, abs=1e-13)      # the longest cycle, not the mean
    assert high[1] == pytest.approx(2.0e-9, abs=1e-13)


def test_rx_high_both_orders():
    a = cal.rx_high(rx_cols(lambda n: 2.2, lambda n: 2.9))
    b = cal.rx_high(rx_cols(lambda n: 2.9, lambda n: 2.2))
    assert a == pytest.approx([2.2e-9, 2.9e-9], abs=1e-13)
    assert b == pytest.approx([2.9e-9, 2.2e-9], abs=1e-13)


def test_rx_missing_column_fails():
    cols = rx_cols(lambda n: 2.6, lambda n: 2.6)
    del cols['v(xdl.rx2)']
    with pytest.raises(cal.CalError):
        cal.rx_high(cols)


def test_rx_stuck_high_fails():
    with pytest.raises(cal.CalError):
        cal.rx_high(rx_cols(lambda n: 2.6, lambda n: 2.6, stuck=2))
