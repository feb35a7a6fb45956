"""Calibration figures of the cal bench."""
import math
import os
import sys

from gtmeas import ngspice

TREF = 10e-9          # REFCLK period
NPRE = 16             # prescaler ratio
NWIN = 2 ** 14        # prescaled periods per count window
EDGE_DISCARD = 3      # CLK1 edges after the operating point, while the bias lines settle
MIN_EDGES = 4         # CLK1 edges averaged for Delta(D)
LAP_DISCARD = 2       # laps after OSC_EN rises
MIN_LAPS = 16         # laps averaged for a period
STOP_LAPS = 3         # no loop edge in this many periods before the end: the loop stopped
MIN_RX_PULSES = 8     # whole receiver pulses needed over the direct settings
COLUMNS = ('v(vdda)', 'v(a7)', 'v(b7)', 'v(clk1)', 'v(osc_en)')
RX_COLUMNS = ('v(xdl.rx1)', 'v(xdl.rx2)')
DIRECT = ['direct%d' % d for d in range(8)]
PATH_A = ['pa%d' % d for d in range(8)]
PATH_B = ['pb%d' % d for d in range(8)]


class CalError(Exception):
    """The run wrote no usable data, or a setting could not be measured."""


def read_wrdata(path, columns=COLUMNS):
    """Read a wrdata file with a header; return {name: list of floats} with 'time' first."""
    return ngspice.read_wrdata(path, columns, CalError)


def read_setting(rundir, name, columns=COLUMNS):
    """Waveforms of one setting, written by the deck as NAME.txt."""
    return read_wrdata(os.path.join(rundir, name + '.txt'), columns)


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


def half_supply(cols):
    vh = cols['v(vdda)'][0] / 2
    if not vh > 0:
        raise CalError('VDDA is not positive')
    return vh


def count(p):
    """Reciprocal count the logic makes for loop period p (seconds)."""
    return math.floor(NPRE * NWIN * p / TREF)


def direct_delta(cols):
    """Mean of t(A7 rise) - t(B7 rise) over the CLK1 edges after the discarded ones, with the
    edges used. Each edge must be answered by A7 and B7 before the next CLK1 edge."""
    t = cols['time']
    vh = half_supply(cols)
    # find the CLK1 edges and the clock period
    clk = crossings(t, cols['v(clk1)'], vh)
    if len(clk) < EDGE_DISCARD + MIN_EDGES:
        raise CalError('%d CLK1 edges, need %d' % (len(clk), EDGE_DISCARD + MIN_EDGES))
    period = (clk[-1] - clk[0]) / (len(clk) - 1)
    # pair each kept edge with the first A7 and B7 rise of its cycle
    rise_a = crossings(t, cols['v(a7)'], vh)
    rise_b = crossings(t, cols['v(b7)'], vh)
    diffs = []
    for e in clk[EDGE_DISCARD:]:
        ta = [x for x in rise_a if e < x < e + period]
        tb = [x for x in rise_b if e < x < e + period]
        if not ta or not tb:
            if e + period > t[-1]:
                continue            # the run ends inside this cycle
            raise CalError('no A7 or B7 edge within the cycle of the CLK1 edge at %.3f ns' % (e * 1e9))
        diffs.append(ta[0] - tb[0])
    if len(diffs) < MIN_EDGES:
        raise CalError('%d whole cycles after the discarded edges, need %d' % (len(diffs), MIN_EDGES))
    return sum(diffs) / len(diffs), clk[EDGE_DISCARD:EDGE_DISCARD + len(diffs)]


def loop_period(cols, node):
    """Mean loop period over the laps after the discarded ones, and that lap count. The count
    is even, because the period alternates from lap to lap by a few ps (Pa(7) at tt reads about
    2032 and 2037 ps in turn), and the logic's count over 16 * 2^14 laps averages that out. The
    period is None when the loop stops before the end of the run."""
    t = cols['time']
    vh = half_supply(cols)
    en = crossings(t, cols['v(osc_en)'], vh)
    if not en:
        raise CalError('OSC_EN never rises')
    # drop the first laps and average an even number of the rest
    edges = crossings(t, cols[node], vh, True, en[0])
    use = edges[LAP_DISCARD:]
    laps = max(len(use) - 1, 0)
    if laps < 2:
        return None, laps
    last = use[-1]
    laps -= laps % 2
    p = (use[laps] - use[0]) / laps

    # check that the loop still runs at the end
    if t[-1] - last > STOP_LAPS * p:
        return None, laps
    return p, laps


def rx_high(rundir, names=DIRECT):
    """Longest high phase [s] of each receiver output over the direct settings, counting the
    pulses that rise after the discarded CLK1 edges."""
    highs = ([], [])
    for name in names:
        cols = read_setting(rundir, name, COLUMNS + RX_COLUMNS)
        t = cols['time']
        vh = half_supply(cols)
        _delta, used = direct_delta(cols)
        for k, c in enumerate(RX_COLUMNS):
            rise = crossings(t, cols[c], vh, True, used[0])
            fall = crossings(t, cols[c], vh, False, used[0])
            for r in rise:
                after = [f for f in fall if f > r]
                if after:
                    highs[k].append(after[0] - r)
    for c, h in zip(RX_COLUMNS, highs):
        if len(h) < MIN_RX_PULSES:
            raise CalError('%s: %d whole pulses in the direct settings' % (c, len(h)))
    return [max(h) for h in highs]


def measure(rundir, direct=True, oscillator=True):
    """Delta(D) [s] (None without the direct settings), {setting: period [s] or None} and
    {setting: laps} (empty without the oscillator settings) from the files of one run."""
    delta = None
    if direct:
        delta = [direct_delta(read_setting(rundir, name))[0] for name in DIRECT]
    per, laps = {}, {}
    for name in (PATH_A + PATH_B if oscillator else []):
        node = 'v(a7)' if name in PATH_A else 'v(b7)'
        per[name], laps[name] = loop_period(read_setting(rundir, name), node)
    return delta, per, laps


def short_settings(per, laps):
    """Settings whose loop stopped or ran fewer than MIN_LAPS measured laps."""
    return [s for s in PATH_A + PATH_B if per[s] is None or laps[s] < MIN_LAPS]


def registers(pa, pb):
    """d1..d7 as the logic counts them from Pa(0..7) and Pb(0..7) (seconds)."""
    if len(pa) != 8 or len(pb) != 8:
        raise CalError('need 8 values each of Pa and Pb')
    ra = [count(p) for p in pa]
    rb = [count(p) for p in pb]
    return [(ra[k] - ra[k - 1]) + (rb[k - 1] - rb[k]) for k in range(1, 8)]


def oscillator_delta(dk):
    """Code levels [s] from the registers alone: the running sum of d_k in seconds, centred so
    that Delta(0) = -Delta(7). They stand in for the direct Delta(D) where only the steps matter."""
    step = TREF / (NPRE * NWIN)
    levels = [0.0]
    for d in dk:
        levels.append(levels[-1] + d * step)
    mid = levels[-1] / 2
    return [v - mid for v in levels]


def figures(delta, pa, pb):
    """Figures from Delta(0..7), Pa(0..7), Pb(0..7) (seconds). Returns an ordered list of (name, value)."""
    if len(delta) != 8:
        raise CalError('need 8 values of Delta')
    span = delta[7] - delta[0]
    if not span > 0:
        raise CalError('Delta(7) - Delta(0) = %g s is not positive: paths swapped or cells not switching' % span)
    dk = registers(pa, pb)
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
    delta, per, laps = measure(rundir)
    high = rx_high(rundir)
    # print what was measured, then fail on a short setting before the figures
    lines = []
    for d in range(8):
        lines.append(('delta%d_ps' % d, delta[d] * 1e12))
    for s in PATH_A + PATH_B:
        lines.append(('laps_' + s, laps[s]))
        if per[s] is not None:
            lines.append((s + '_ps', per[s] * 1e12))
    for k, h in enumerate(high, 1):
        lines.append(('rx%d_high_ns' % k, h * 1e9))
    lines.append(('rx_high_ns', max(high) * 1e9))
    for name, v in lines:
        print('%s = %.6g' % (name, v))
    short = short_settings(per, laps)
    if short:
        raise CalError('oscillator stopped or ran fewer than %d laps in %s' % (MIN_LAPS, ' '.join(short)))
    for name, v in figures(delta, [per[s] for s in PATH_A], [per[s] for s in PATH_B]):
        print('%s = %.6g' % (name, v))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv and os.environ.get('SIGNOFF_DIR'):
        argv = [os.environ['SIGNOFF_DIR']]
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
