#!/usr/bin/env python3
"""model bench: block runs at this corner and sample, then the model's linearity sweep."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from gtmeas import cal, flash, model, modelrun, ngspice, pump  # noqa: E402

# Each skew settles two frames and is read over 64 (about 0.06 ps of frame residue).
SETTLE, FRAMES = 96, 64


def sweep(folder: Path, params: Path) -> float:
    """Builds and runs the model's sweep; returns its CPU minutes."""
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    vvp = folder / "model_sweep.vvp"
    build = modelrun.build_sweep(ROOT, folder)
    cpu = modelrun.wait_cpu(build)
    if build.returncode != 0:
        raise ngspice.SimError(f"iverilog exit {build.returncode}")
    with open(folder / "sweep.log", "w") as log:
        run = subprocess.Popen(["vvp", "-n", str(vvp), f"+gt_params={params.resolve()}",
                                "+from=-200", "+to=200", "+step=1", f"+settle={SETTLE}",
                                f"+frames={FRAMES}", "+out=model_sweep.txt"],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        cpu += modelrun.wait_cpu(run)
    text = (folder / "sweep.log").read_text(errors="replace")
    if run.returncode != 0 or "model_sweep: done" not in text or "FATAL" in text.upper():
        raise ngspice.SimError(f"model sweep failed (exit {run.returncode}): {text[-300:]}")
    return cpu


def main() -> int:
    hdr = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    out = Path(os.environ["SIGNOFF_DIR"])
    cpu = modelrun.block_runs(ROOT, out, hdr, net, "model")
    return report(out, cpu)


def report(out: Path, cpu: dict[str, float]) -> int:
    """Parameters from the block runs in out, the sweep, and the figures."""
    file, dk, pumpp = modelrun.parameters(out)
    print(f"model: parameters in {file}; registers {dk}", file=sys.stderr)

    cpu["sweep"] = sweep(out / "sweep", file)
    figures = model.measure(model.read_sweep(out / "sweep" / "model_sweep.txt"), dk)
    for name in ("inl_cal_ps", "inl_raw_ps", "reversals", "inl_cal_at_ps", "inl_raw_at_ps"):
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"sum_ps = {pumpp['sum_ps']:.3f}")
    print(f"gain_mismatch_pct = {pumpp['gain_mismatch_pct']:.3f}")
    for name in ("q0_mv", "leak_ff", "zero_low_mv", "zero_mid_mv", "zero_high_mv"):
        print(f"{name} = {pumpp[name]:.4f}")
    for k in range(1, 8):
        print(f"d{k} = {dk[k - 1]}")
    for part in ("cal", "pump", "flash", "sweep"):
        print(f"cpu_{part}_min = {cpu[part]:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, cal.CalError, pump.PumpError, flash.FlashError, model.SweepError,
            KeyError, IndexError) as e:
        print(f"model: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
