"""Corrected TDC readings from frame files."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

TREF_PS = 10_000.0                      # REFCLK period, 100 MHz
PS_PER_COUNT = TREF_PS / (2 * 16 * 2**14 * 48)  # 3.974e-4 ps of skew per count of WORD
NDK = 7
WORD_MIN, WORD_MAX = -(2**23), 2**23 - 1
RAW_MAX = 7 * 48
SKEW_PS = 150.0


class FrameError(ValueError):
    """A frame file that is missing, garbled, or lacks the frames asked for."""


@dataclass(frozen=True)
class Frame:
    t_ps: int       # CLK1 rise that put the word out
    start_ps: int   # CLK1 rise of the frame's first Q sample (0 on a VALID-fall line)
    valid: int
    frame: int
    raw: int
    word: int


@dataclass(frozen=True)
class FrameFile:
    path: str
    dk: tuple[int, ...]
    lines: tuple[Frame, ...]


def word_ps(word: int) -> float:
    """Skew in ps that a word reads."""
    return word * PS_PER_COUNT


def _ints(text: str, n: int, where: str) -> list[int]:
    fields = text.split()
    if len(fields) != n:
        raise FrameError(f"{where}: {len(fields)} fields, expected {n}: {text!r}")
    try:
        return [int(f) for f in fields]
    except ValueError:
        raise FrameError(f"{where}: not integers: {text!r}") from None


def read_frames(path: str | Path) -> FrameFile:
    """Reads and checks one frame file; raises FrameError on any fault."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise FrameError(f"{p}: cannot read the frame file: {e}") from None
    if text and not text.endswith("\n"):
        raise FrameError(f"{p}: the last line is incomplete (no newline): run cut short?")
    rows = text.splitlines()
    if len(rows) < 3 or rows[0].strip() != "# gt_conv frames":
        raise FrameError(f"{p}: not a gt_conv frame file (no '# gt_conv frames' header)")
    if not rows[1].startswith("# dk "):
        raise FrameError(f"{p}:2: no '# dk' line")
    dk = tuple(_ints(rows[1][len("# dk "):], NDK, f"{p}:2"))
    if any(not 1 <= d <= 65535 for d in dk):
        raise FrameError(f"{p}:2: d_k out of 1..65535: {dk}")
    if rows[2].split() != ["#", "t_ps", "start_ps", "valid", "frame", "raw", "word"]:
        raise FrameError(f"{p}:3: unexpected column header {rows[2]!r}")
    lines = []
    last_t = -1
    for i, row in enumerate(rows[3:], start=4):
        if not row.strip():
            raise FrameError(f"{p}:{i}: empty line")
        f = Frame(*_ints(row, 6, f"{p}:{i}"))
        if f.valid not in (0, 1) or f.frame not in (0, 1):
            raise FrameError(f"{p}:{i}: valid and frame must be 0 or 1: {row!r}")
        if not 0 <= f.raw <= RAW_MAX or not WORD_MIN <= f.word <= WORD_MAX:
            raise FrameError(f"{p}:{i}: raw or word out of range: {row!r}")
        if f.t_ps <= last_t or (f.valid and not 0 < f.start_ps < f.t_ps):
            raise FrameError(f"{p}:{i}: times out of order: {row!r}")
        last_t = f.t_ps
        lines.append(f)
    return FrameFile(str(p), dk, tuple(lines))


def settled_frames(ff: FrameFile, n: int, skip: int = 0) -> list[Frame]:
    """The n consecutive valid frames after the first `skip` ones.

    Refuses a VALID-low line before they are complete, fewer than n frames, and a missing
    frame among them (FRAME not toggling, or unequal frame spacing).
    """
    if n < 1:
        raise FrameError(f"{ff.path}: asked for {n} frames")
    got: list[Frame] = []
    for f in ff.lines:
        if not f.valid:
            raise FrameError(f"{ff.path}: VALID low at {f.t_ps} ps before {skip + n} frames")
        if skip > 0:
            skip -= 1
            continue
        got.append(f)
        if len(got) == n:
            break
    if len(got) < n:
        raise FrameError(f"{ff.path}: {len(got)} valid frames, {n} needed")
    for a, b in zip(got, got[1:]):
        if b.frame == a.frame:
            raise FrameError(f"{ff.path}: FRAME did not toggle at {b.t_ps} ps: a frame is missing")
    steps = [b.start_ps - a.start_ps for a, b in zip(got, got[1:])]
    if steps and (max(steps) - min(steps)) > 0.005 * max(steps):
        raise FrameError(f"{ff.path}: unequal frame spacing {steps} ps: a frame is missing")
    return got


def worst(errors: list[float]) -> float:
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise FrameError("no errors to pick from")
    return max(errors, key=abs)


def parse_dk(text: str) -> tuple[int, ...]:
    dk = tuple(int(v) for v in text.split(","))
    if len(dk) != NDK:
        raise FrameError(f"--dk needs {NDK} values, got {len(dk)}")
    return dk


def _check_dk(files: list[FrameFile], dk: tuple[int, ...] | None) -> None:
    want = dk if dk is not None else files[0].dk
    for ff in files:
        if ff.dk != want:
            raise FrameError(f"{ff.path}: d_k {ff.dk} differ from {want}")


def measure(m150: str | Path, zero: str | Path, p150: str | Path,
            dk: tuple[int, ...] | None = None, frames: int = 4, skip: int = 0,
            skew_ps: float = SKEW_PS, skew_frames: int | None = None) -> dict[str, float]:
    """err_m150_ps, err_p150_ps and offset_ps from the three runs' frame files.

    The offset is the mean of `frames` frames of the zero run; each skew run is read over
    `skew_frames` frames (default: as many), the worst error reported."""
    nsk = frames if skew_frames is None else skew_frames
    fm, fz, fp = read_frames(m150), read_frames(zero), read_frames(p150)
    _check_dk([fm, fz, fp], dk)
    zf = settled_frames(fz, frames, skip)
    offset = sum(word_ps(f.word) for f in zf) / len(zf)
    out = {}
    for name, ff, applied in (("err_m150_ps", fm, -skew_ps), ("err_p150_ps", fp, skew_ps)):
        out[name] = worst([word_ps(f.word) - offset - applied
                           for f in settled_frames(ff, nsk, skip)])
    out["offset_ps"] = offset
    return out


def code_spans(frames: list[Frame], edges: list[tuple[float, int]],
               period_ps: float = 4000.0, cycles: int = 48) -> list[int]:
    """Per frame, the spread (max - min) of the codes the logic sampled in it.

    edges are (time in s of a CLK1 rise, code just before it) from the run's waveform; a
    settled first-order loop at a steady skew uses two adjacent codes, a spread of 1."""
    spans = []
    for f in frames:
        lo = f.start_ps - period_ps / 2
        hi = f.start_ps + (cycles - 1) * period_ps + period_ps / 2
        codes = [c for (t, c) in edges if lo <= t * 1e12 < hi]
        if len(codes) != cycles:
            raise FrameError(f"frame from {f.start_ps} ps: {len(codes)} sampled codes in the "
                             f"waveform, {cycles} expected")
        spans.append(max(codes) - min(codes))
    return spans


def check(path: str | Path, raw: int, word: int, frames: int,
          dk: tuple[int, ...] | None = None) -> int:
    """Harness self-test: at least `frames` words, every one equal to raw and word."""
    ff = read_frames(path)
    if dk is not None:
        _check_dk([ff], dk)
    words = [f for f in ff.lines if f.valid]
    if len(words) < frames:
        raise FrameError(f"{ff.path}: {len(words)} words, {frames} expected")
    bad = [f for f in words if (f.raw, f.word) != (raw, word)]
    if bad:
        raise FrameError(f"{ff.path}: {len(bad)} words differ from raw {raw} word {word}, "
                         f"first at {bad[0].t_ps} ps: raw {bad[0].raw} word {bad[0].word}")
    return len(words)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="gtmeas.tdc", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("measure", help="err_m150_ps, err_p150_ps, offset_ps")
    m.add_argument("--m150", required=True)
    m.add_argument("--zero", required=True)
    m.add_argument("--p150", required=True)
    m.add_argument("--dk", type=parse_dk)
    m.add_argument("--frames", type=int, default=4)
    m.add_argument("--skip", type=int, default=0)
    m.add_argument("--skew-frames", type=int, default=None)
    c = sub.add_parser("check", help="harness self-test of one frame file")
    c.add_argument("file")
    c.add_argument("--raw", type=int, required=True)
    c.add_argument("--word", type=int, required=True)
    c.add_argument("--frames", type=int, required=True)
    c.add_argument("--dk", type=parse_dk)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "measure":
            for k, v in measure(a.m150, a.zero, a.p150, a.dk, a.frames, a.skip,
                                   skew_frames=a.skew_frames).items():
                print(f"{k} = {v:.4f}")
        else:
            n = check(a.file, a.raw, a.word, a.frames, a.dk)
            print(f"cosim_words = {n}")
            print(f"cosim_word_ps = {word_ps(a.word):.4f}")
    except FrameError as e:
        print(f"gtmeas.tdc: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
