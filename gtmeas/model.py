"""Linearity of the model's sweep."""

from __future__ import annotations

import math
import sys
from pathlib import Path

TREF_PS = 10000.0     # REFCLK period
COUNT_PS = TREF_PS / (16 * 2 ** 14)   # one register count, ps
NFRAME = 48
NCELL = 7
HEADER = "# skew_ps frame n1 n2 n3 n4 n5 n6 n7"


class SweepError(Exception):
    """A sweep file or a register set that cannot be read."""


def read_sweep(path: Path) -> dict[int, list[list[int]]]:
    """{skew_ps: [[n1..n7] per frame]} from a model_sweep file. Refuses a missing file or
    header, a garbled line, counts outside 0..48, frames out of order, skews that do not
    rise in equal steps and skews with unequal frame counts."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    if HEADER not in lines:
        raise SweepError(f"{path}: no column header '{HEADER}'")
    sweep: dict[int, list[list[int]]] = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 + NCELL:
            raise SweepError(f"{path}:{number}: {len(fields)} fields, need {2 + NCELL}")
        try:
            skew, frame, *counts = (int(f) for f in fields)
        except ValueError:
            raise SweepError(f"{path}:{number}: not an integer") from None
        if any(not 0 <= n <= NFRAME for n in counts):
            raise SweepError(f"{path}:{number}: a count outside 0..{NFRAME}")
        frames = sweep.setdefault(skew, [])
        if frame != len(frames):
            raise SweepError(f"{path}:{number}: frame {frame} of skew {skew} out of order")
        frames.append(counts)
    skews = list(sweep)
    if len(skews) < 3:
        raise SweepError(f"{path}: {len(skews)} skews, need at least 3")
    steps = {b - a for a, b in zip(skews, skews[1:])}
    if len(steps) != 1 or steps.pop() <= 0:
        raise SweepError(f"{path}: skews do not rise in equal steps")
    if len({len(f) for f in sweep.values()}) != 1:
        raise SweepError(f"{path}: skews have unequal frame counts")
    return sweep


def check_registers(dk) -> list[int]:
    dk = list(dk)
    if len(dk) != NCELL or any(not isinstance(d, int) or d <= 0 for d in dk):
        raise SweepError(f"need {NCELL} positive integer registers, got {dk}")
    return dk


def reading_ps(frames: list[list[int]], dk) -> float:
    """Corrected reading of one skew, as the logic's words add up over the frames:
    WORD = 2 sum d_k n_k - N sum d_k over N cycles, in ps WORD * COUNT_PS / (2 N)."""
    dk = check_registers(dk)
    cycles = NFRAME * len(frames)
    totals = [sum(f[k] for f in frames) for k in range(NCELL)]
    word = 2 * sum(d * n for d, n in zip(dk, totals)) - cycles * sum(dk)
    return word * COUNT_PS / (2 * cycles)


def raw_reading_ps(frames: list[list[int]], dk) -> float:
    """Reading of the raw count alone: every cell taken as the mean register."""
    dk = check_registers(dk)
    cycles = NFRAME * len(frames)
    raw = sum(sum(f) for f in frames)
    return (2 * raw - NCELL * cycles) * (sum(dk) / NCELL) * COUNT_PS / (2 * cycles)


def residuals(x: list[float], y: list[float]) -> list[float]:
    """y minus its least-squares line against x."""
    if len(x) != len(y) or len(x) < 3:
        raise SweepError("a line needs at least 3 points")
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise SweepError("all points at one skew")
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx
    return [b - (my + slope * (a - mx)) for a, b in zip(x, y)]


def worst(values: list[float]) -> tuple[int, float]:
    """Index and value of the largest magnitude; the first of equal magnitudes."""
    index = max(range(len(values)), key=lambda i: (abs(values[i]), -i))
    return index, values[index]


def reversals(y: list[float]) -> int:
    """Steps where the reading falls as the skew rises."""
    return sum(1 for a, b in zip(y, y[1:]) if b < a)


def measure(sweep: dict[int, list[list[int]]], dk) -> dict[str, float]:
    skews = list(sweep)
    cal = [reading_ps(sweep[s], dk) for s in skews]
    raw = [raw_reading_ps(sweep[s], dk) for s in skews]
    if any(math.isnan(v) for v in cal + raw):
        raise SweepError("a reading is not a number")
    i_cal, e_cal = worst(residuals(skews, cal))
    i_raw, e_raw = worst(residuals(skews, raw))
    return {"inl_cal_ps": abs(e_cal), "inl_cal_signed_ps": e_cal, "inl_cal_at_ps": skews[i_cal],
            "inl_raw_ps": abs(e_raw), "inl_raw_signed_ps": e_raw, "inl_raw_at_ps": skews[i_raw],
            "reversals": reversals(cal), "skews": len(skews),
            "frames": len(sweep[skews[0]])}


def read_registers(log: Path) -> list[int]:
    """d1..d7 as the model bench printed them ("dK = N", once each) in its run log."""
    log = Path(log)
    if not log.is_file():
        raise SweepError(f"no run log {log}")
    found: dict[int, int] = {}
    for line in log.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=" or not fields[0].startswith("d"):
            continue
        if not fields[0][1:].isdigit() or not 1 <= int(fields[0][1:]) <= NCELL:
            continue
        k = int(fields[0][1:])
        if k in found:
            raise SweepError(f"{log}: d{k} printed twice")
        try:
            found[k] = int(fields[2])
        except ValueError:
            raise SweepError(f"{log}: d{k} is not an integer") from None
    if sorted(found) != list(range(1, NCELL + 1)):
        missing = [k for k in range(1, NCELL + 1) if k not in found]
        raise SweepError(f"{log}: no register d{missing[0]}")
    return check_registers([found[k] for k in range(1, NCELL + 1)])


def inl_curves(run: Path) -> dict[str, list[float]]:
    """Readings and INL against skew from a model bench run folder (sweep/model_sweep.txt and
    the registers in command.log): skew, reading, inl_cal and inl_raw, in ps."""
    run = Path(run)
    sweep = read_sweep(run / "sweep" / "model_sweep.txt")
    dk = read_registers(run / "command.log")
    skews = list(sweep)
    cal = [reading_ps(sweep[s], dk) for s in skews]
    raw = [raw_reading_ps(sweep[s], dk) for s in skews]
    if any(math.isnan(v) for v in cal + raw):
        raise SweepError("a reading is not a number")
    return {"skew": [float(s) for s in skews], "reading": cal,
            "inl_cal": residuals(skews, cal), "inl_raw": residuals(skews, raw)}


def parse_registers(text: str) -> list[int]:
    try:
        return check_registers([int(v) for v in text.split(",")])
    except ValueError:
        raise SweepError(f"registers '{text}' are not 7 integers") from None


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m gtmeas.model SWEEP_FILE d1,..,d7", file=sys.stderr)
        return 2
    try:
        figures = measure(read_sweep(Path(argv[1])), parse_registers(argv[2]))
    except SweepError as e:
        print(f"gtmeas.model: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
