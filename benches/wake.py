#!/usr/bin/env python3
"""wake bench: PD release to the first valid code, whole core."""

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
TAIL = 32    # last codes of each run that give the loop's offset


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    pd = f"pwl(0 {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 0.08}n 0)"
    runs = {n: {"SKEW": f"{t}p", "STOP": f"{STOP_NS}n", "PD": pd, "PFROM": f"{STOP_NS - 40}n"}
            for n, t in RUNS.items()}
    corerun.core_runs(ROOT, out, hdr, net, dk, runs)
    edges = {}
    for name in RUNS:
        cols = wake.read_core(out / name / "core.txt")
        edges[name] = wake.sample_codes(cols, max(cols["v(clk1)"]) / 2)
    tails = {t: [c for (_t, c, rst) in edges[n] if not rst][-TAIL:] for n, t in RUNS.items()}
    worst = 0.0
    for name, t in RUNS.items():
        lv = wake.run_levels(delta, t, tails)
        print(f"wake_{name}_levels = {lv[0]}")
        w = wake.wake_time(edges[name], lv, RELEASE_NS * 1e-9)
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
