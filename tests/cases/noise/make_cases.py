#!/usr/bin/env python3
"""Writes the noise runs of tests/test_noise.py (ngspice wrdata format) with known answers,
into the folder given (tests/test_noise.py uses its own temporary one)."""
import math
import sys
from pathlib import Path

NODES = [f"{name}{k}" for path in (("ax", "pa"), ("bx", "pb")) for k in range(8) for name in path]


def grid(per_decade=100, start=1e3, stop=1e12):
    n = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (i / per_decade) for i in range(n + 1)]


def write(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "  ".join(columns)]
    lines += [" " + "  ".join(f"{v:.10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(run):
    run = Path(run)
    # pump: white currents of 10 pA (UP) and 5 pA (DN) per rtHz into VG; with the pump idle,
    # 100 nV/rtHz at VINT through a 1 GHz pole
    for phase, current in (("up", 10e-12), ("dn", 5e-12)):
        write(run / "pump" / f"pump_inoise_{phase}", ["frequency", "onoise_spectrum"],
              [(f, current) for f in grid(200, 1e3, 1e13)])
    write(run / "pump" / "pump_noise_idle", ["frequency", "onoise_spectrum"],
          [(f, 100e-9 / math.sqrt(1 + (f / 1e9) ** 2)) for f in grid(200, 1e3, 1e12)])
    # PFD timing: a reset of 200 ps; with code steps of 100 ps the pumps are on 300 ps a cycle
    (run / "timing").mkdir(parents=True, exist_ok=True)
    (run / "timing" / "run.log").write_text("up_delay_ps = 150\nreset_ps = 200\ncp_done_ps = 260\n")

    # flash: 20 nV/rtHz at the input, gain 3 with a pole at 1 GHz; comparator 3 is 10 % noisier
    for k in range(1, 8):
        e = 20e-9 * (1.1 if k == 3 else 1.0)
        write(run / "flash" / f"flash_noise_{k}",
              ["frequency", "onoise_spectrum", "inoise_spectrum"],
              [(f, 3 * e / math.sqrt(1 + (f / 1e9) ** 2), e) for f in grid()])

    # delay line: 8 nV/rtHz with a pole at 10 GHz on every node, 20 V/ns at every crossing
    for node in NODES:
        write(run / "dline" / f"dline_noise_{node}", ["frequency", "onoise_spectrum"],
              [(f, 8e-9 / math.sqrt(1 + (f / 1e10) ** 2)) for f in grid(stop=1e14)])
    log = ["supply_v = 1.2"] + [f"slew_{n} = 20" for n in NODES] + [f"mid_{n} = 0.6" for n in NODES]
    (run / "dline" / "run.log").write_text("\n".join(log) + "\n")

    deltas = "".join(f"delta{k}_ps {100 * k - 350}\n" for k in range(8))
    (run / "model.params").write_text("cint_ff 100\nkup_mid_ua 40\nkdn_mid_ua 40\n" + deltas)


if __name__ == "__main__":
    write_run(sys.argv[1])
