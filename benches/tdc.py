#!/usr/bin/env python3
"""tdc bench: the whole converter on transistors, self-calibrated, read through its logic.

One command run per corner (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR):
 1. the cal deck (benches/cal.sp: dline + osc + bias) at this corner; its oscillator periods
    become the registers d_k, counted as the logic counts them (gtmeas.cal);
 2. one whole-core run (benches/tdc_core.sp) with the conversion logic co-simulated (d_cosim,
    Icarus) and its d_k loaded from step 1, CLK2's skew stepped between frames: 0 ps for the
    first 4 valid frames, -150 ps for the fifth, +150 ps for the sixth. One run pays the
    start and the wake sequence (about 220 ns) once; three runs at fixed skews, in parallel,
    cost 45 % more simulation, which a 2-core machine pays in full;
 3. the logic's words (gt_frames.txt) give err_m150_ps and err_p150_ps over one frame each,
    after subtracting offset_ps, the mean of the 4 zero frames (gtmeas.tdc.measure_stepped);
    power_mw is the mean VDDA power over the zero frames.
Exits non-zero when any simulation or measurement fails."""

from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import cal, corerun, ngspice, tdc  # noqa: E402

# The logic's first valid frame takes its first sample at the CLK1 rise of FIRST_START_PS (d_k
# load, 32 cycles of INT_RST, 17 more; the same in every run, as the logic counts CLK1 from
# the start); frames are 48 cycles back to back, and each word leaves 15 cycles after its
# frame. Each step of the skew comes 1 ns before a frame's first sample (gtmeas.tdc, Step).
FIRST_START_PS = 202045
FRAME_PS = tdc.FRAME_CYCLES * tdc.CYCLE_PS
ZERO_FRAMES, SKEW_FRAMES = 4, 1
TSW1_PS = FIRST_START_PS + ZERO_FRAMES * FRAME_PS - 1000
TSW2_PS = TSW1_PS + SKEW_FRAMES * FRAME_PS
STOP_PS = TSW2_PS + SKEW_FRAMES * FRAME_PS + 16 * tdc.CYCLE_PS


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    _delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    print("tdc registers d1..d7: " + " ".join(map(str, dk)))
    steps = (tdc.Step("zero", 0.0, 0, TSW1_PS), tdc.Step("m150", -150.0, TSW1_PS, TSW2_PS),
             tdc.Step("p150", 150.0, TSW2_PS, STOP_PS))
    run = {"SKEW0": "0", "SKEW1": "-150p", "SKEW2": "150p", "TSW1": f"{TSW1_PS}p",
           "TSW2": f"{TSW2_PS}p", "STOP": f"{STOP_PS}p", "PD": "0",
           "PFROM": f"{FIRST_START_PS}p", "PTO": f"{TSW1_PS}p"}
    logs = corerun.core_runs(ROOT, out, hdr, net, dk, {"conv": run})
    r = tdc.measure_stepped(out / "conv" / "gt_frames.txt", *steps, dk=tuple(dk),
                            frames=ZERO_FRAMES, skew_frames=SKEW_FRAMES)
    for k in ("err_m150_ps", "err_p150_ps", "offset_ps"):
        print(f"{k} = {r[k]:.4f}")
    power = [ln for ln in logs["conv"].splitlines() if ln.startswith("power_mw = ")]
    if len(power) != 1:
        print("tdc: the run printed no power_mw", file=sys.stderr)
        return 1
    print(power[0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, tdc.FrameError, KeyError) as e:
        print(f"tdc: {e}", file=sys.stderr)
        sys.exit(1)
