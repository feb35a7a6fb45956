"""Offsets, thresholds and kickback of the flash offset bench."""

from __future__ import annotations

import bisect
import os
import re

from gtmeas import ngspice
from gtmeas.cal import crossings

COLUMNS = ('v(vdda)', 'v(vint)', 'v(vint_s)', 'v(ckc)') + tuple('v(q%d)' % k for k in range(1, 8))
SOURCE_OHM = 2000.0      # VINT is driven through this resistor
PERIOD = 4e-9
READ_AT = 3.9e-9         # Q is read this long into each cycle, CKC low
WINDOW = (0.2e-9, 3.94e-9)   # charge window of a cycle, clear of the source's steps
SKIP_CYCLES = 2       # cycles after the operating point, while the inputs settle


class FlashError(Exception):
    """The run printed or wrote no usable data."""


def read_log(text: str) -> tuple[list[float], list[float]]:
    """os_1..os_7 in mV and the taps T1..T7 in V from the deck's echo lines."""
    offsets = {}
    for k, v in re.findall(r'^os_(\d) = (\S+)$', text, re.M):
        offsets[int(k)] = float(v)
    if sorted(offsets) != list(range(1, 8)):
        raise FlashError('the log has os_k for k = %s, need 1..7' % sorted(offsets))
    if any(abs(v) >= 99 for v in offsets.values()):
        raise FlashError('a comparator never toggled inside the staircase: %s' % offsets)
    taps = re.findall(r'^taps_v = (.+)$', text, re.M)
    if len(taps) != 1:
        raise FlashError('the log has %d taps_v lines, need 1' % len(taps))
    try:
        tap = [float(v) for v in taps[0].split()]
    except ValueError:
        raise FlashError('taps_v line garbled: %s' % taps[0]) from None
    if len(tap) != 7 or any(b <= a for a, b in zip(tap, tap[1:])):
        raise FlashError('taps must be 7 rising values: %s' % tap)
    return [offsets[k] for k in range(1, 8)], tap


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] on the samples inside it."""
    total = 0.0
    for i in range(len(t) - 1):
        a, b = max(t[i], t0), min(t[i + 1], t1)
        if b <= a:
            continue
        span = t[i + 1] - t[i]
        ya = y[i] + (y[i + 1] - y[i]) * (a - t[i]) / span
        yb = y[i] + (y[i + 1] - y[i]) * (b - t[i]) / span
        total += 0.5 * (ya + yb) * (b - a)
    return total


def value_at(t, y, when):
    if not t[0] <= when <= t[-1]:
        raise FlashError('no sample at %.4g s' % when)
    i = min(max(bisect.bisect_right(t, when) - 1, 0), len(t) - 2)
    if t[i + 1] == t[i]:
        return y[i + 1]
    return y[i] + (y[i + 1] - y[i]) * (when - t[i]) / (t[i + 1] - t[i])


def cycle_charges(cols) -> list[tuple[int, float]]:
    """[(code decided, charge drawn from VINT in C)] of every whole cycle of one run."""
    t = cols['time']
    half = cols['v(vdda)'][0] / 2
    if not half > 0:
        raise FlashError('VDDA is not positive')
    current = [(s - v) / SOURCE_OHM for s, v in zip(cols['v(vint_s)'], cols['v(vint)'])]
    clock = crossings(t, cols['v(ckc)'], half)
    out = []
    for n in range(int(t[-1] / PERIOD)):
        start = n * PERIOD
        if not any(start < c < start + PERIOD for c in clock):
            raise FlashError('no CKC edge in the cycle at %.1f ns' % (start * 1e9))
        code = sum(value_at(t, cols['v(q%d)' % k], start + READ_AT) > half for k in range(1, 8))
        out.append((code, integral(t, current, start + WINDOW[0], start + WINDOW[1])))
    return out


def code_step(cycles: list[tuple[int, float]], low: int) -> float:
    """Charge of a decision at code low + 1 less one at code low, from one staircase run:
    a least-squares fit of charge = a + b n + step [code = low + 1] over the cycles n, which
    takes out the slow drift of the source current."""
    rows = [(n, 1.0 if c == low + 1 else 0.0, q) for n, (c, q) in enumerate(cycles)
            if n >= SKIP_CYCLES]
    if any(c not in (low, low + 1) for n, (c, _q) in enumerate(cycles) if n >= SKIP_CYCLES):
        raise FlashError('codes other than %d and %d in the run of comparator %d'
                         % (low, low + 1, low + 1))
    if len({u for _n, u, _q in rows}) != 2:
        raise FlashError('comparator %d never decided both ways' % (low + 1))
    # normal equations of the three-column fit
    cols = [[1.0, float(n), u] for n, u, _q in rows]
    ys = [q for _n, _u, q in rows]
    a = [[sum(r[i] * r[j] for r in cols) for j in range(3)] for i in range(3)]
    b = [sum(r[i] * y for r, y in zip(cols, ys)) for i in range(3)]
    for i in range(3):
        pivot = a[i][i]
        if abs(pivot) < 1e-30:
            raise FlashError('kickback fit is singular for comparator %d' % (low + 1))
        for j in range(3):
            if j != i:
                f = a[j][i] / pivot
                a[j] = [x - f * y for x, y in zip(a[j], a[i])]
                b[j] -= f * b[i]
    return b[2] / a[2][2]


def kickback(rundir) -> list[float]:
    """Charge [C] drawn from VINT by a decision at each code 0..7, less its mean over the codes;
    the common part is in the pump bench's zero-skew charge, where the flash loads VINT. Run k
    gives the step from code k - 1 to code k."""
    level = [0.0]
    for k in range(1, 8):
        cols = ngspice.read_wrdata(os.path.join(rundir, 'flash_k%d.txt' % k), COLUMNS, FlashError)
        level.append(level[-1] + code_step(cycle_charges(cols), k - 1))
    common = sum(level) / 8
    return [v - common for v in level]
