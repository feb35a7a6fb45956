#!/usr/bin/env python3
"""tdc bench: the whole converter on transistors, self-calibrated, read through its logic."""

from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import cal, corerun, ngspice, tdc, wake  # noqa: E402

# Runs start from the operating point (bias settled, integrator in reset) with the settled
# logic build, whose INT_RST falls at about 20 ns; the first frame's samples start by
# 96 ns and each word leaves 3 cycles after its 48-cycle frame.
CYCLE_NS = 4.0
FIRST_FRAME_NS = 96.0
ZERO_FRAMES, SKEW_FRAMES = 2, 1


def stop_ns(frames: int) -> str:
    """Run length for `frames` words, with a cycle to spare for the frame file's line."""
    return f"{FIRST_FRAME_NS + (48 * frames + 5) * CYCLE_NS:.0f}n"


RUNS = {"m150": {"SKEW": "-150p", "STOP": stop_ns(SKEW_FRAMES)},
        "zero": {"SKEW": "0", "STOP": stop_ns(ZERO_FRAMES)},
        "p150": {"SKEW": "150p", "STOP": stop_ns(SKEW_FRAMES)}}


def frame_spans(folder: Path, frames: int) -> list[int]:
    """Code spread of each frame read from one run."""
    cols = wake.read_core(folder / "core.txt")
    edges = [(t, c) for (t, c, _rst) in wake.sample_codes(cols, max(cols["v(clk1)"]) / 2)]
    read = tdc.settled_frames(tdc.read_frames(folder / "gt_frames.txt"), frames)
    return tdc.code_spans(read, edges)


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    _delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    print("tdc registers d1..d7: " + " ".join(map(str, dk)))
    runs = {n: dict(f, PD="0", PFROM=f"{FIRST_FRAME_NS:.0f}n", SUPPLY="{vdd}", START="")
            for n, f in RUNS.items()}
    logs = corerun.core_runs(ROOT, out, hdr, net, dk, runs, logic="gt_conv_cosim_settled")
    r = tdc.measure(out / "m150" / "gt_frames.txt", out / "zero" / "gt_frames.txt",
                    out / "p150" / "gt_frames.txt", dk=tuple(dk), frames=ZERO_FRAMES,
                    skew_frames=SKEW_FRAMES)
    for k in ("err_m150_ps", "err_p150_ps", "offset_ps"):
        print(f"{k} = {r[k]:.4f}")
    spans = {n: frame_spans(out / n, ZERO_FRAMES if n == "zero" else SKEW_FRAMES)
             for n in RUNS}
    for name, sp in spans.items():
        print(f"code_span_{name} = {max(sp)}")
    print(f"code_span = {max(max(sp) for sp in spans.values())}")
    power = [ln for ln in logs["zero"].splitlines() if ln.startswith("power_mw = ")]
    if len(power) != 1:
        print("tdc: the zero-skew run printed no power_mw", file=sys.stderr)
        return 1
    print(power[0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, tdc.FrameError, wake.WakeError, KeyError) as e:
        print(f"tdc: {e}", file=sys.stderr)
        sys.exit(1)
