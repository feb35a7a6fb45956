#!/usr/bin/env python3
"""wake bench: PD release to the first valid code, whole core, wake sequence co-simulated.

One command run per corner (the row is at slow_cold):
 1. the cal deck at this corner gives the direct delays Delta(0..7) and the registers;
 2. two whole-core runs at +150 and -150 ps in parallel, PD released at 20 ns from a cold
    start (bias off), the logic's wake sequence co-simulated;
 3. in each run, the first code sampled by the logic with INT_RST low from which 16 codes in a
    row stay on the two levels that a settled loop takes at that skew (gtmeas.wake); wake_ns is
    the later of the two. A run that never settles gives its run length after release, a lower
    bound, with a note.
Exits non-zero when any simulation or measurement fails."""

from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import cal, corerun, ngspice, wake  # noqa: E402

RELEASE_NS = 20.0
STOP_NS = 340.0
RUNS = {"p150": 150.0, "m150": -150.0}


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    pd = f"pwl(0 {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 0.08}n 0)"
    runs = {n: {"SKEW": f"{t}p", "STOP": f"{STOP_NS}n", "PD": pd, "PFROM": f"{STOP_NS - 40}n"}
            for n, t in RUNS.items()}
    corerun.core_runs(ROOT, out, hdr, net, dk, runs)
    worst = 0.0
    for name, t in RUNS.items():
        cols = wake.read_core(out / name / "core.txt")
        lv = wake.levels(delta, t)
        w = wake.wake_time(wake.sample_codes(cols, max(cols["v(clk1)"]) / 2), lv,
                           RELEASE_NS * 1e-9)
        if w is None:
            w = (STOP_NS - RELEASE_NS) * 1e-9
            print(f"note: the {name} run did not settle on codes {lv} within the run; "
                  "its run length after release is printed")
        print(f"wake_{name}_ns = {w * 1e9:.3f}")
        worst = max(worst, w * 1e9)
    print(f"wake_ns = {worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, wake.WakeError, KeyError) as e:
        print(f"wake: {e}", file=sys.stderr)
        sys.exit(1)
