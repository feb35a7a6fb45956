"""Pump gain fit of the gt_pfdcp gain bench."""
import os
import sys

from gtmeas import ngspice
from gtmeas.cal import crossings

DATA = 'pfdcp_gain.txt'
COLUMNS = ('v(vdda)', 'v(a7)', 'v(b7)', 'v(intrst)', 'v(tag)', 'vcint')
SAMPLE_AFTER = 2.8e-9   # VINT is sampled this long after each A7 edge (falling edges at 3 ns)
ZERO_SKEW = 5e-12       # |s| below this is a zero-skew cycle
MIN_SKEW = 20e-12       # a cycle with ZERO_SKEW <= |s| < MIN_SKEW is neither, and is refused
MAX_SKEW = 1e-9         # a larger |s| pairs the wrong edges
LEVELS = {1: 'mid', 2: 'high', 3: 'low'}
MIN_POINTS = 3          # skews a side needs at each level
MIN_TAIL = 2            # zero-skew cycles a step needs after it
BASELINE = 3            # zero-skew cycles before the first level that give the zero step


class PumpError(Exception):
    """The run wrote no usable data, or a level could not be fitted."""


def read_wrdata(path):
    """Read a wrdata file with a header; return {name: list of floats} with 'time' first."""
    return ngspice.read_wrdata(path, COLUMNS, PumpError)


def value_at(t, x, when):
    """x at time when, linearly interpolated; when must lie inside the record."""
    if not t[0] <= when <= t[-1]:
        raise PumpError('no sample at %.4g s: the record ends at %.4g s' % (when, t[-1]))
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return x[hi]
    return x[lo] + (x[hi] - x[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def cycles(cols):
    """[(tag, skew s, VINT step)] of every cycle after INT_RST's first release whose sample and
    the previous cycle's sample are both taken with INT_RST low and no INT_RST edge between
    them: a step never spans a re-centring of the integrator."""
    t = cols['time']
    half = cols['v(vdda)'][0] / 2
    if not half > 0:
        raise PumpError('VDDA is not positive')
    release = crossings(t, cols['v(intrst)'], half, rising=False)
    if not release:
        raise PumpError('INT_RST is never released')
    resets = crossings(t, cols['v(intrst)'], half) + release
    a_edges = [ta for ta in crossings(t, cols['v(a7)'], half) if ta > release[0]]
    b_edges = crossings(t, cols['v(b7)'], half)
    if len(a_edges) < 2:
        raise PumpError('fewer than two A7 edges after INT_RST falls')
    out = []
    last = None
    for ta in a_edges:
        when = ta + SAMPLE_AFTER
        if when > t[-1]:
            break
        sample = value_at(t, cols['vcint'], when)
        near = [tb for tb in b_edges if abs(tb - ta) < MAX_SKEW]
        if len(near) != 1:
            raise PumpError('A7 edge at %.4g s has %d B7 edges within 1 ns' % (ta, len(near)))
        s = near[0] - ta
        if ZERO_SKEW <= abs(s) < MIN_SKEW:
            raise PumpError('skew %.1f ps at %.4g s is neither zero nor a step' % (s * 1e12, ta))
        tag = int(round(value_at(t, cols['v(tag)'], ta)))
        if value_at(t, cols['v(intrst)'], when) > half:
            last = None
            continue
        if last is not None and not any(last[0] < x < when for x in resets):
            out.append((tag, s, sample - last[1]))
        last = (when, sample)
    if not out:
        raise PumpError('no whole cycle after INT_RST falls')
    return out


def slope(points):
    """Least-squares slope of y against x over [(x, y)], with its own intercept."""
    if len({x for x, _ in points}) < MIN_POINTS:
        raise PumpError('a fit needs %d distinct skews, got %d' % (MIN_POINTS, len({x for x, _ in points})))
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    return sum((x - mx) * (y - my) for x, y in points) / sxx


def mismatch_pct(up, dn):
    """100 (up - dn) / mean of the two; both gains must be positive."""
    if not (up > 0 and dn > 0):
        raise PumpError('gains must be positive (up %.4g, dn %.4g V/s): a swapped edge or a dead pump' % (up, dn))
    return 100.0 * (up - dn) / ((up + dn) / 2)


def groups(steps, tag):
    """[(s, charge)] of the skew steps at one level: each step's own cycle plus the zero-skew
    cycles after it within the level."""
    out = []
    current = None
    for k, s, d in steps:
        if k != tag:
            if current is not None:
                out.append(current)
                current = None
            continue
        if abs(s) >= MIN_SKEW:
            if current is not None:
                out.append(current)
            current = [s, d, 0]
        elif current is not None:
            current[1] += d
            current[2] += 1
    if current is not None:
        out.append(current)
    short = [g for g in out if g[2] < MIN_TAIL]
    if short:
        raise PumpError('level %s: step of %.1f ps has %d zero-skew cycles after it, needs %d'
                        % (LEVELS[tag], short[0][0] * 1e12, short[0][2], MIN_TAIL))
    return [(s, q) for s, q, _ in out]


def fit(steps):
    """Figures from [(tag, s, step)]: {name: value}, gains in mV per ps."""
    figures = {}
    worst = None
    for tag, name in LEVELS.items():
        mine = groups(steps, tag)
        if not mine:
            raise PumpError('level %s has no steps' % name)
        # a DN step moves VINT down: its gain is the slope against -s
        up = slope([(s, q) for s, q in mine if s > 0])
        dn = slope([(-s, -q) for s, q in mine if s < 0])
        m = mismatch_pct(up, dn)
        figures['up_gain_%s_mv_per_ps' % name] = up * 1e3 * 1e-12
        figures['down_gain_%s_mv_per_ps' % name] = dn * 1e3 * 1e-12
        figures['gain_mismatch_%s_pct' % name] = m
        if worst is None or abs(m) > abs(worst):
            worst = m
    first = min(i for i, (k, _, _) in enumerate(steps) if k in LEVELS)
    zero = [d for k, s, d in steps[:first] if k == 0 and abs(s) < ZERO_SKEW][-BASELINE:]
    if len(zero) < BASELINE:
        raise PumpError('%d zero-skew cycles before the first level, needs %d' % (len(zero), BASELINE))
    up = figures['up_gain_mid_mv_per_ps']
    dn = figures['down_gain_mid_mv_per_ps']
    figures['up_gain_mv_per_ps'] = up
    figures['down_gain_mv_per_ps'] = dn
    figures['gain_mismatch_pct'] = worst
    step = sum(zero) / len(zero) * 1e3
    figures['zero_step_mv'] = step
    figures['zero_charge_ps'] = step / ((up + dn) / 2)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR', '')
    if not folder:
        print('pump: no run folder given and SIGNOFF_DIR is not set', file=sys.stderr)
        return 2
    try:
        print('pump: reading %s' % os.path.join(folder, DATA), file=sys.stderr)
        steps = cycles(read_wrdata(os.path.join(folder, DATA)))
        figures = fit(steps)
    except PumpError as err:
        print('pump: %s' % err, file=sys.stderr)
        return 1
    for tag, s, d in steps:
        print('pump: level %d, skew %+7.1f ps, step %+8.3f mV' % (tag, s * 1e12, d * 1e3), file=sys.stderr)
    for name, value in figures.items():
        print('%s = %.4f' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
