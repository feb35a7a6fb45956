#!/usr/bin/env python3
"""tdc bench: the whole converter on transistors, self-calibrated, read through its logic."""

from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import agree, cal, corerun, flash, model, modelrun, ngspice, pump, tdc, wake  # noqa: E402

# Use the logic build with a 4-cycle wake hold, because the runs start from the operating
# point, where the bias that the product's 30 cycles wait for is already up. The first frame
# then starts at 98 ns (d_k load at 10 ns, INT_RST until 28 ns, 17 dropped samples). Each
# word leaves 5 cycles after its frame, the first at 306 ns and the fourth at 882 ns, so the
# runs stop 8 ns after the last word they need.
LOGIC = "gt_conv_cosim_hold4.vvp"
FIRST_FRAME = "98n"
RUNS = {"m150": {"SKEW": "-150p", "STOP": "314n"},
        "zero": {"SKEW": "0", "STOP": "890n"},
        "p150": {"SKEW": "150p", "STOP": "314n"}}
ZERO_FRAMES, SKEW_FRAMES = 4, 1


def frame_spans(folder: Path, frames: int) -> list[int]:
    """Code spread of each frame read from one run."""
    cols = wake.read_core(folder / "core.txt")
    edges = [(t, c) for (t, c, _rst) in wake.sample_codes(cols, max(cols["v(clk1)"]) / 2)]
    read = tdc.settled_frames(tdc.read_frames(folder / "gt_frames.txt"), frames)
    return tdc.code_spans(read, edges)


def model_decks() -> dict[str, str]:
    """The model's block runs that the registers' run leaves out."""
    text = {name: corerun.body(ROOT / deck) for name, deck in modelrun.DECKS.items()}
    return {"cal_direct": corerun.direct_deck(text["cal"]),
            "pump": text["pump"], "flash": text["flash"]}


def agreement(out: Path) -> dict[str, float] | None:
    """Model minus transistors at the three runs, with the model's parameters from this
    bench's own block runs; None where the model refuses the pump's levels."""
    params, _dk, pumpp = modelrun.parameters(out, direct=out / "cal_direct",
                                             oscillator=out / "cal")
    try:
        return agree.figures(out, params, out / "agree")
    except agree.Refused:
        levels = ", ".join(f"{pumpp[f'level_{n}_mv']:+.0f}" for n in ("low", "mid", "high"))
        print(f"tdc: the model refuses this corner's pump: VINT levels low, mid, high at "
              f"{levels} mV from VREF do not rise (design review S1), so agree_m150_ps, "
              f"agree_0_ps and agree_p150_ps are left out", file=sys.stderr)
        return None


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    _delta, dk = corerun.calibrate(ROOT, out, hdr, net)
    print("tdc registers d1..d7: " + " ".join(map(str, dk)))

    # run the model's block runs beside the three core runs
    blocks = modelrun.start_blocks(ROOT, out, hdr, net, "tdc", model_decks())
    runs = {n: dict(f, PD="0", PFROM=FIRST_FRAME) for n, f in RUNS.items()}
    try:
        logs = corerun.core_runs(ROOT, out, hdr, net, dk, runs, LOGIC)
    finally:
        modelrun.wait_blocks(blocks, out, "tdc")

    r = tdc.measure(out / "m150" / "gt_frames.txt", out / "zero" / "gt_frames.txt",
                    out / "p150" / "gt_frames.txt", dk=tuple(dk), frames=ZERO_FRAMES,
                    skew_frames=SKEW_FRAMES)
    for k in ("err_m150_ps", "err_p150_ps", "offset_ps"):
        print(f"{k} = {r[k]:.4f}")
    for name in RUNS:
        spans = frame_spans(out / name, ZERO_FRAMES if name == "zero" else SKEW_FRAMES)
        print(f"code_span_{name} = {max(spans)}")
    power = [ln for ln in logs["zero"].splitlines() if ln.startswith("power_mw = ")]
    if len(power) != 1:
        print("tdc: the zero-skew run printed no power_mw", file=sys.stderr)
        return 1
    print(power[0])

    # compare the model with the transistors
    figures = agreement(out)
    for name, value in (figures or {}).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, tdc.FrameError, wake.WakeError, pump.PumpError,
            flash.FlashError, agree.AgreeError, model.SweepError, KeyError, IndexError) as e:
        print(f"tdc: {e}", file=sys.stderr)
        sys.exit(1)
