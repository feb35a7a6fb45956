#!/usr/bin/env python3
"""Pump bench inputs

Writes pump_steps.txt and pump_steps_low.txt: gain-bench records with set gains. VDDA 1.2 V,
INT_RST released at 10.5 ns, cycles every 4 ns. A step's charge lands 0.5 ns after its A7 edge,
except TAIL of it, which lands in the next cycle. Every cycle also adds ZERO.
pump_steps_recentred.txt has the gains of pump_steps.txt, but the integrator is re-centred
before every step as the bench does it: INT_RST is high from 0.45 ns after one A7 edge to
0.45 ns after the next, which clears the charge, then one zero-skew cycle, and for the high
and low levels a walk of two 200 ps steps and a zero-skew cycle, all tagged 0.
"""
from pathlib import Path

VDD = 1.2
ZERO = 0.5e-3        # V per cycle
TAIL = 0.05
EDGE = 80e-12
GROUPS = [50, -50, 100, -100, 200, -200]


WALK = {2: 200, 3: -200}


def record(gains, recentre=False):
    """gains: {tag: (up V/s, dn V/s)} for tags 1, 2, 3."""
    skews, tags = [0] * 3 + [0] * 4, [0] * 7
    windows = [(-1.0, 10.5e-9)]     # INT_RST high
    for tag in (1, 2, 3):
        for s in GROUPS:
            if recentre:
                n = len(skews)
                windows.append((1e-9 + 4e-9 * n + 0.45e-9, 1e-9 + 4e-9 * (n + 1) + 0.45e-9))
                walk = [WALK[tag]] * 2 + [0] if tag in WALK else []
                skews += [0, 0, 0] + walk
                tags += [0] * (3 + len(walk))
            skews += [s, 0, 0, 0]
            tags += [tag] * 4

    def rst(t):
        for lo, hi in windows:
            if lo + EDGE <= t <= hi:
                return VDD
            if lo < t < lo + EDGE:
                return VDD * (t - lo) / EDGE
            if hi < t < hi + EDGE:
                return VDD * (1 - (t - hi) / EDGE)
        return 0.0

    rows = {}
    for lo, hi in windows[1:]:
        for t in (lo, lo + EDGE, lo + 0.01e-9 + EDGE, hi, hi + EDGE):
            rows.setdefault(round(t, 15), None)
        rows[round(lo + 0.01e-9 + EDGE, 15)] = ('clear',)
    vcint, carry = 0.0, 0.0
    for n, (s_ps, tag) in enumerate(zip(skews, tags)):
        t0 = 1e-9 + 4e-9 * n
        s = s_ps * 1e-12
        up, dn = gains.get(tag, (0.4e9, 0.4e9))
        charge = up * s if s > 0 else dn * s
        for t in (t0 - 0.5e-9, t0, t0 + EDGE, t0 + s, t0 + s + EDGE, t0 + 0.5e-9, t0 + 0.51e-9,
                  t0 + 3e-9, t0 + 3e-9 + EDGE, t0 + s + 3e-9, t0 + s + 3e-9 + EDGE):
            rows.setdefault(round(t, 15), None)
        rows[round(t0 + 0.5e-9, 15)] = ('hold', tag)
        if t0 > 10.5e-9 and rst(t0 + 0.51e-9) > 0:
            carry = 0.0         # the integrator is held: no charge lands
            continue
        rows[round(t0 + 0.51e-9, 15)] = ('step', ZERO + carry + charge * (1 - TAIL), tag)
        carry = charge * TAIL
    times = sorted(rows)
    out = ['time v(vdda) v(a7) v(b7) v(intrst) v(tag) vcint']

    def edge(t, rise):
        """A pulse of 3 ns from rise, 80 ps edges."""
        if t < rise or t > rise + 3e-9 + EDGE:
            return 0.0
        if t < rise + EDGE:
            return VDD * (t - rise) / EDGE
        if t <= rise + 3e-9:
            return VDD
        return VDD * (1 - (t - rise - 3e-9) / EDGE)

    for t in times:
        n = max(0, min(len(skews) - 1, int((t - 1e-9 + 0.5e-9) // 4e-9)))
        t0 = 1e-9 + 4e-9 * n
        a = edge(t, t0)
        b = edge(t, t0 + skews[n] * 1e-12)
        mark = rows[t]
        if mark and mark[0] == 'step':
            vcint += mark[1]
        if mark and mark[0] == 'clear':
            vcint = 0.0
        tag = tags[n] if t >= t0 - 0.5e-9 else 0
        out.append('%.6e %.6e %.6e %.6e %.6e %.6e %.6e' % (t, VDD, a, b, rst(t), tag, vcint))
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    here = Path(__file__).parent
    # mid +5.128 %, high 0, low -2.532 %: the worst is mid
    (here / 'pump_steps.txt').write_text(record({1: (0.40e9, 0.38e9), 2: (0.40e9, 0.40e9), 3: (0.39e9, 0.40e9)}))
    # mid +2.532 %, high 0, low -5.128 %: the worst is low
    (here / 'pump_steps_low.txt').write_text(record({1: (0.40e9, 0.39e9), 2: (0.40e9, 0.40e9), 3: (0.38e9, 0.40e9)}))
    # as pump_steps.txt, re-centred before every step
    (here / 'pump_steps_recentred.txt').write_text(
        record({1: (0.40e9, 0.38e9), 2: (0.40e9, 0.40e9), 3: (0.39e9, 0.40e9)}, recentre=True))
