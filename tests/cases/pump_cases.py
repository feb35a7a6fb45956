#!/usr/bin/env python3
"""Pump bench inputs

Writes pump_steps.txt and pump_steps_low.txt: gain-bench records with set gains. VDDA 1.2 V,
INT_RST released at 10.5 ns, cycles every 4 ns. A step's charge lands 0.5 ns after its A7 edge,
except TAIL of it, which lands in the next cycle. Every cycle also adds ZERO.
"""
from pathlib import Path

VDD = 1.2
ZERO = 0.5e-3        # V per cycle
TAIL = 0.05
EDGE = 80e-12
GROUPS = [50, -50, 100, -100, 200, -200]


def record(gains):
    """gains: {tag: (up V/s, dn V/s)} for tags 1, 2, 3."""
    skews, tags = [0] * 3 + [0] * 4, [0] * 7
    for tag in (1, 2, 3):
        for s in GROUPS:
            skews += [s, 0, 0, 0]
            tags += [tag] * 4
    rows = {}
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
        tag = tags[n] if t >= t0 - 0.5e-9 else 0
        rst = VDD if t < 10.5e-9 else 0.0
        out.append('%.6e %.6e %.6e %.6e %.6e %.6e %.6e' % (t, VDD, a, b, rst, tag, vcint))
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    here = Path(__file__).parent
    # mid +5.128 %, high 0, low -2.532 %: the worst is mid
    (here / 'pump_steps.txt').write_text(record({1: (0.40e9, 0.38e9), 2: (0.40e9, 0.40e9), 3: (0.39e9, 0.40e9)}))
    # mid +2.532 %, high 0, low -5.128 %: the worst is low
    (here / 'pump_steps_low.txt').write_text(record({1: (0.40e9, 0.39e9), 2: (0.40e9, 0.40e9), 3: (0.38e9, 0.40e9)}))
