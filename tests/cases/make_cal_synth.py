#!/usr/bin/env python3
"""Synthetic cal runs for tests/test_cal.py."""
# Writes tests/cases/cal_synth/ when run; the tests call write_run() for variants of it.
import os
import sys

VDD = 1.2
EDGE = 20e-12                 # linear edges
CLK_FIRST = 0.5e-9
CLK_PERIOD = 4e-9
CLK_HIGH = 1.92e-9
CLK_EDGES = 7
DIRECT_STOP = 27.5e-9
LATENCY = 1.1e-9              # CLK1 to B7
PULSE = 1e-9                  # A7 and B7 high time in the direct settings
EN_RISE = 0.5e-9
FIRST_LAP = 0.3e-9            # OSC_EN to the first loop edge
LOOP_PULSE = 0.1e-9
LAPS = 20
RX_HIGH = 2.0e-9
COLUMNS = ['v(vdda)', 'v(a7)', 'v(b7)', 'v(clk1)', 'v(osc_en)', 'v(xdl.rx1)', 'v(xdl.rx2)']

# settled values
DELTA_PS = [100 * d - 30 for d in range(8)]
PA_PS = [1000 + 40 * d for d in range(8)]
PB_PS = [1000 + 60 * (7 - d) for d in range(8)]
# the first three edges of each direct setting read this much more, and the first two laps of
# each loop are 30 % long, so a measurement that keeps them is off
EARLY_DELTA_PS = [60, 20, 8]
EARLY_LAP = 1.3


def pulses(starts, high):
    """Breakpoints (time, level) of 0/1 pulses with linear edges."""
    pts = [(0.0, 0.0)]
    for s in starts:
        pts += [(s - EDGE / 2, 0.0), (s + EDGE / 2, 1.0),
                (s + high - EDGE / 2, 1.0), (s + high + EDGE / 2, 0.0)]
    return pts


def step(at):
    return [(0.0, 0.0), (at - EDGE / 2, 0.0), (at + EDGE / 2, 1.0)]


def sample(pts, t):
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def write(path, waves, stop):
    """waves: {column: breakpoints of a 0..1 wave}; VDDA is constant."""
    times = {0.0, stop}
    for pts in waves.values():
        times.update(t for t, _v in pts if 0 <= t <= stop)
    with open(path, 'w') as f:
        f.write(' time ' + ' '.join(COLUMNS) + '\n')
        for t in sorted(times):
            vals = [VDD] + [VDD * sample(waves[c], t) if c in waves else 0.0 for c in COLUMNS[1:]]
            f.write('%.9e ' % t + ' '.join('%.6f' % v for v in vals) + '\n')


def direct(path, delta_ps, rx1_high=None, rx2_high=None):
    """One direct setting: CLK1 edges, B7 LATENCY after each, A7 delta later."""
    clk = [CLK_FIRST + n * CLK_PERIOD for n in range(CLK_EDGES)]
    deltas = [delta_ps + (EARLY_DELTA_PS[n] if n < len(EARLY_DELTA_PS) else 0) for n in range(CLK_EDGES)]
    b = [c + LATENCY for c in clk]
    a = [c + LATENCY + d * 1e-12 for c, d in zip(clk, deltas)]
    rx1_high = rx1_high or [RX_HIGH] * CLK_EDGES
    rx2_high = rx2_high or [RX_HIGH] * CLK_EDGES
    waves = {'v(clk1)': pulses(clk, CLK_HIGH), 'v(a7)': pulses(a, PULSE), 'v(b7)': pulses(b, PULSE)}
    for col, highs in (('v(xdl.rx1)', rx1_high), ('v(xdl.rx2)', rx2_high)):
        pts = [(0.0, 0.0)]
        for c, h in zip(clk, highs):
            pts += pulses([c + 0.1e-9], h)[1:]
        waves[col] = pts
    write(path, waves, DIRECT_STOP)


def loop(path, node, period_ps, laps=LAPS, stop_after=None):
    """One oscillator setting: loop pulses on node every period, the first two laps long.
    stop_after = n keeps only the first n edges, as a loop that dies; the file runs on."""
    p = period_ps * 1e-12
    edges = [EN_RISE + FIRST_LAP]
    for n in range(laps):
        edges.append(edges[-1] + (EARLY_LAP * p if n < 2 else p))
    stop = edges[-1] + 0.5 * p
    if stop_after is not None:
        edges = edges[:stop_after]
    write(path, {'v(osc_en)': step(EN_RISE), node: pulses(edges, LOOP_PULSE)}, stop)


def write_run(folder, delta_ps=DELTA_PS, pa_ps=PA_PS, pb_ps=PB_PS, laps=None, stop_after=None,
              rx1_high=None, rx2_high=None, skip=()):
    """A whole run; laps and stop_after map a setting name to a lap count or an edge count,
    rx1_high and rx2_high map a direct setting to its receivers' high times."""
    laps = laps or {}
    stop_after = stop_after or {}
    rx1_high = rx1_high or {}
    rx2_high = rx2_high or {}
    os.makedirs(folder, exist_ok=True)
    for d in range(8):
        name = 'direct%d' % d
        if name not in skip:
            direct(os.path.join(folder, name + '.txt'), delta_ps[d], rx1_high.get(name), rx2_high.get(name))
    for prefix, node, per in (('pa', 'v(a7)', pa_ps), ('pb', 'v(b7)', pb_ps)):
        for d in range(8):
            name = prefix + str(d)
            if name not in skip:
                loop(os.path.join(folder, name + '.txt'), node, per[d], laps.get(name, LAPS),
                     stop_after.get(name))


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cal_synth')
    write_run(out)
    print('make_cal_synth: wrote %s' % out)
