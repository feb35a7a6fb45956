"""Calibration figures of the cal bench: direct code steps against oscillator-derived cell delays.

The cal deck writes cal.txt (ngspice wrdata, one time column, a header of vector names) with the
columns v(vdda), v(a7), v(b7), v(clk1), v(tag), v(osc_en). The tag voltage is the setting index:
0..7 direct delays with Q = thermometer D, 8..15 Pa(D) (oscillator through path a), 16..23 Pb(D)
(through path b), D = 0..7.

  Delta(D) = t(A7 rise) - t(B7 rise) after the last CLK1 rising edge of direct setting D
  P(s)     = mean loop period over the last PERIODS laps before OSC_EN falls (settled: a select
             change kicks the starve bias, which settles over a few ns), at least DISCARD laps
             after OSC_EN rises; a loop whose last edge is more than STOP_LAPS periods before
             OSC_EN falls has stopped
  R(P)     = floor(16 * 2^14 * P / 10 ns)           (count with REFCLK 100 MHz over 2^14 prescaled periods)
  d_k      = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)]
  shareK_err_pct = 100 * ((d_k / sum d) / ((Delta(k) - Delta(k-1)) / (Delta(7) - Delta(0))) - 1)
  sum_ps   = (Delta(7) - Delta(0)) / 2
  rxK_high_ns = longest high phase of receiver K's output over the direct part (VDDA/2 crossings);
             rx_high_ns is the longer of the two

Usage: python3 -m gtmeas.cal [RUN_DIR]   (default $SIGNOFF_DIR; prints `name = number` lines; exits non-zero on bad input)
"""
import math
import os
import sys

from gtmeas import ngspice

TREF = 10e-9          # REFCLK period
NPRE = 16             # prescaler ratio
NWIN = 2 ** 14        # prescaled periods per count window
DISCARD = 2           # laps discarded after OSC_EN rises
PERIODS = 5           # periods averaged, the last ones before OSC_EN falls
STOP_LAPS = 3         # no loop edge in this many periods before OSC_EN falls: the loop stopped
MIN_PERIODS = 3       # fewer measurable periods than this is a failure
LAP_WINDOW = 20e-9    # laps are counted in this window from OSC_EN rising
COLUMNS = ('v(vdda)', 'v(a7)', 'v(b7)', 'v(clk1)', 'v(tag)', 'v(osc_en)')
RX_COLUMNS = ('v(xdl.rx1)', 'v(xdl.rx2)')
MIN_RX_PULSES = 8     # whole receiver pulses needed in the direct part


class CalError(Exception):
    """The run wrote no usable data, or a setting could not be measured."""


def read_wrdata(path):
    """Read a wrdata file with a header; return {name: list of floats} with 'time' first."""
    return ngspice.read_wrdata(path, COLUMNS, CalError)


def crossings(t, x, level, rising=True, t0=-math.inf, t1=math.inf):
    """Times where x crosses level (rising or falling) within [t0, t1), linearly interpolated."""
    out = []
    for i in range(len(t) - 1):
        a, b = x[i], x[i + 1]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            tc = t[i] + (level - a) * (t[i + 1] - t[i]) / (b - a)
            if t0 <= tc < t1:
                out.append(tc)
    return out


def segments(t, tag):
    """{setting: (start, end)} from the tag column (rounded to integers)."""
    seg = {}
    cur, start = None, None
    for ti, v in zip(t, tag):
        s = int(round(v))
        if s != cur:
            if cur is not None:
                seg[cur] = (start, ti)
            cur, start = s, ti
    seg[cur] = (start, t[-1])
    return seg


def count(p):
    """Reciprocal count the logic makes for loop period p (seconds)."""
    return math.floor(NPRE * NWIN * p / TREF)


def measure(cols):
    """Delta(D) [s], Pa(D), Pb(D) [s] and laps per oscillator setting from the waveforms."""
    t = cols['time']
    vh = cols['v(vdda)'][0] / 2
    if not vh > 0:
        raise CalError('VDDA is not positive')
    seg = segments(t, cols['v(tag)'])
    delta = []
    for d in range(8):
        if d not in seg:
            raise CalError('direct setting %d missing' % d)
        s0, s1 = seg[d]
        clk = crossings(t, cols['v(clk1)'], vh, True, s0, s1)
        if not clk:
            raise CalError('direct setting %d: no CLK1 edge' % d)
        ta = crossings(t, cols['v(a7)'], vh, True, clk[-1])
        tb = crossings(t, cols['v(b7)'], vh, True, clk[-1])
        if not ta or not tb:
            raise CalError('direct setting %d: no A7 or B7 edge after CLK1' % d)
        delta.append(ta[0] - tb[0])
    per = {}
    laps = {}
    for s in range(8, 24):
        if s not in seg:
            raise CalError('oscillator setting %d missing' % s)
        s0, s1 = seg[s]
        en = crossings(t, cols['v(osc_en)'], vh, True, s0, s1)
        if not en:
            raise CalError('oscillator setting %d: OSC_EN never rises' % s)
        off = crossings(t, cols['v(osc_en)'], vh, False, en[0], s1)
        t_off = off[0] if off else s1
        node = 'v(a7)' if s < 16 else 'v(b7)'
        edges = crossings(t, cols[node], vh, True, en[0], t_off)
        laps[s] = len([e for e in edges if e < en[0] + LAP_WINDOW])
        use = edges[DISCARD:][-(PERIODS + 1):]
        if len(use) - 1 < MIN_PERIODS:
            per[s] = None
            continue
        p = (use[-1] - use[0]) / (len(use) - 1)
        per[s] = None if t_off - use[-1] > STOP_LAPS * p else p
    return delta, per, laps


def rx_high(cols):
    """Longest high phase [s] of each receiver output over the direct part (settings 0..7)."""
    missing = [c for c in RX_COLUMNS if c not in cols]
    if missing:
        raise CalError('missing columns %s' % ' '.join(missing))
    t = cols['time']
    vh = cols['v(vdda)'][0] / 2
    seg = segments(t, cols['v(tag)'])
    if 0 not in seg or 7 not in seg:
        raise CalError('direct settings missing')
    t0, t1 = seg[0][0], seg[7][1]
    out = []
    for c in RX_COLUMNS:
        rise = crossings(t, cols[c], vh, True, t0, t1)
        fall = crossings(t, cols[c], vh, False, t0, t1)
        highs = []
        for r in rise:
            after = [f for f in fall if f > r]
            if after:
                highs.append(after[0] - r)
        if len(highs) < MIN_RX_PULSES:
            raise CalError('%s: %d whole pulses in the direct part' % (c, len(highs)))
        out.append(max(highs))
    return out


def figures(delta, pa, pb):
    """Figures from Delta(0..7), Pa(0..7), Pb(0..7) (seconds). Returns an ordered list of (name, value)."""
    if len(delta) != 8 or len(pa) != 8 or len(pb) != 8:
        raise CalError('need 8 values each of Delta, Pa, Pb')
    span = delta[7] - delta[0]
    if not span > 0:
        raise CalError('Delta(7) - Delta(0) = %g s is not positive: paths swapped or cells not switching' % span)
    ra = [count(p) for p in pa]
    rb = [count(p) for p in pb]
    dk = [(ra[k] - ra[k - 1]) + (rb[k - 1] - rb[k]) for k in range(1, 8)]
    sd = sum(dk)
    if not sd > 0:
        raise CalError('sum of d_k = %d is not positive' % sd)
    out = [('sum_ps', span / 2 * 1e12)]
    for k in range(1, 8):
        direct = (delta[k] - delta[k - 1]) / span
        if direct == 0:
            raise CalError('direct step %d is zero' % k)
        out.append(('share%d_err_pct' % k, 100 * ((dk[k - 1] / sd) / direct - 1)))
    for k in range(1, 8):
        out.append(('d%d' % k, dk[k - 1]))
    return out


def run(rundir):
    cols = read_wrdata(os.path.join(rundir, 'cal.txt'))
    delta, per, laps = measure(cols)
    high = rx_high(cols)
    lines = []
    for d in range(8):
        lines.append(('delta%d_ps' % d, delta[d] * 1e12))
    for s in range(8, 24):
        name = ('pa%d' if s < 16 else 'pb%d') % (s % 8)
        lines.append(('laps_' + name, laps[s]))
        if per[s] is not None:
            lines.append((name + '_ps', per[s] * 1e12))
    stopped = [s for s in per if per[s] is None]
    for k, h in enumerate(high, 1):
        lines.append(('rx%d_high_ns' % k, h * 1e9))
    lines.append(('rx_high_ns', max(high) * 1e9))
    for name, v in lines:
        print('%s = %.6g' % (name, v))
    if stopped:
        raise CalError('oscillator stopped or too slow in settings %s' % ' '.join(map(str, stopped)))
    pa = [per[8 + d] for d in range(8)]
    pb = [per[16 + d] for d in range(8)]
    for name, v in figures(delta, pa, pb):
        print('%s = %.6g' % (name, v))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv and os.environ.get('SIGNOFF_DIR'):
        argv = [os.environ['SIGNOFF_DIR']]         # as a signoff post script
    if len(argv) != 1:
        print('usage: python3 -m gtmeas.cal RUN_DIR', file=sys.stderr)
        return 2
    try:
        run(argv[0])
    except CalError as e:
        print('gtmeas.cal: %s' % e, file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
