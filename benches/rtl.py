#!/usr/bin/env python3
"""rtl bench: the logic's self-checking bench around the core model and its reset test."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
RTL = ["rtl/gt_conv.sv", "rtl/gt_cal.sv", "rtl/gigtick_logic.sv"]
PARAMS = "tests/cases/model/nominal.params"
RUNS = {
    "test_logic": {"sources": ["model/gt_model.sv", "tests/test_logic.sv"],
                   "args": ["+gt_params=" + str(ROOT / PARAMS)],
                   "figure": "failures"},
    "test_logic_reset": {"sources": ["tests/test_logic_reset.sv"],
                         "args": [],
                         "figure": "unknown_outputs"},
}
# The bench simulates about 21 ms and takes about 70 CPU-seconds.
TIMEOUT_S = 900


class BenchError(Exception):
    pass


def build(name: str, sources: list[str], out: Path) -> Path:
    vvp = out / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(vvp)]
    cmd += [str(ROOT / s) for s in RTL + sources]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (out / f"{name}.build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{name}: iverilog failed:\n{r.stdout}{r.stderr}")
    return vvp


def run(name: str, vvp: Path, args: list[str], figure: str, out: Path) -> int:
    try:
        r = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True,
                           cwd=out, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {TIMEOUT_S} s")
    (out / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {r.returncode}:\n{r.stdout[-2000:]}{r.stderr}")
    for line in r.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return figure_of(r.stdout, figure, name)


def figure_of(text: str, figure: str, name: str) -> int:
    """The count a bench printed as 'figure = N', exactly once."""
    found = re.findall(rf"^{figure} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one line '{figure} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{name}: unparsed line '{figure} = {found[0]}'")
    return int(found[0])


def main() -> int:
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl"))
    out.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, spec in RUNS.items():
        print(f"rtl: building {name}", flush=True)
        vvp = build(name, spec["sources"], out)
        print(f"rtl: running {name}", flush=True)
        figures[spec["figure"]] = run(name, vvp, spec["args"], spec["figure"], out)

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"rtl: {e}", file=sys.stderr)
        sys.exit(1)
