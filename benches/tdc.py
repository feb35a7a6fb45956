#!/usr/bin/env python3
"""tdc bench: the whole converter on transistors, self-calibrated, read through its logic.

One command run per corner (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR):
 1. the cal deck (benches/cal.sp: dline + osc + bias) at this corner; its oscillator periods
    become the registers d_k, counted as the logic counts them (gtmeas.cal);
 2. three whole-core runs (benches/tdc_core.sp) at -150, 0 and +150 ps, in parallel, one
    ngspice process each, with the conversion logic co-simulated (d_cosim, Icarus) and its
    d_k loaded from step 1;
 3. the logic's words (gt_frames.txt of each run) give err_m150_ps and err_p150_ps over one
    frame each, after subtracting offset_ps, the mean of 4 frames at zero skew (gtmeas.tdc);
    power_mw is the mean VDDA power of the zero-skew run while converting.
Exits non-zero when any simulation or measurement fails."""

from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import cal, corerun, ngspice, tdc  # noqa: E402

# The logic's first valid frame starts at about 202 ns (d_k load, 32 cycles of INT_RST, 17
# more); each word leaves 15 cycles after its 48-cycle frame, and is written at the next fall
# of CLK1: the first at about 452 ns, the fourth at about 1028 ns.
FIRST_FRAME = "220n"
RUNS = {"m150": {"SKEW": "-150p", "STOP": "458n"},
        "zero": {"SKEW": "0", "STOP": "1034n"},
        "p150": {"SKEW": "150p", "STOP": "458n"}}
ZERO_FRAMES, SKEW_FRAMES = 4, 1


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    _delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    print("tdc registers d1..d7: " + " ".join(map(str, dk)))
    runs = {n: dict(f, PD="0", PFROM=FIRST_FRAME) for n, f in RUNS.items()}
    logs = corerun.core_runs(ROOT, out, hdr, net, dk, runs)
    r = tdc.measure(out / "m150" / "gt_frames.txt", out / "zero" / "gt_frames.txt",
                    out / "p150" / "gt_frames.txt", dk=tuple(dk), frames=ZERO_FRAMES,
                    skew_frames=SKEW_FRAMES)
    for k in ("err_m150_ps", "err_p150_ps", "offset_ps"):
        print(f"{k} = {r[k]:.4f}")
    power = [ln for ln in logs["zero"].splitlines() if ln.startswith("power_mw = ")]
    if len(power) != 1:
        print("tdc: the zero-skew run printed no power_mw", file=sys.stderr)
        return 1
    print(power[0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, tdc.FrameError, KeyError) as e:
        print(f"tdc: {e}", file=sys.stderr)
        sys.exit(1)
