"""Wake-up time from a core run."""

from __future__ import annotations

import sys
from pathlib import Path

HOLD = 16
USAGE = "Usage: python3 -m gtmeas.wake CORE_TXT T_PS T_RELEASE_NS DELTA0_PS,..,DELTA7_PS"


class WakeError(ValueError):
    """Missing, garbled or unusable input."""


def read_core(path: str | Path) -> dict[str, list[float]]:
    p = Path(path)
    try:
        rows = p.read_text().split("\n")
    except OSError as e:
        raise WakeError(f"{p}: cannot read ({e.strerror})") from None
    head = rows[0].split()
    need = ["v(clk1)", "v(int_rst)"] + [f"v(q{k})" for k in range(1, 8)]
    missing = [n for n in need if n not in head]
    if not head or head[0] != "time" or missing:
        raise WakeError(f"{p}: header lacks {missing or ['time']}")
    cols: dict[str, list[float]] = {n: [] for n in head}
    for i, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        f = row.split()
        if len(f) != len(head):
            raise WakeError(f"{p}:{i}: {len(f)} fields, {len(head)} expected")
        try:
            vals = [float(x) for x in f]
        except ValueError:
            raise WakeError(f"{p}:{i}: not numbers") from None
        for n, v in zip(head, vals):
            cols[n].append(v)
    if len(cols["time"]) < 2:
        raise WakeError(f"{p}: no data")
    return cols


def levels(delta_ps: list[float], skew_ps: float) -> tuple[int, int]:
    """The two codes a settled loop alternates between at skew T."""
    if len(delta_ps) != 8 or any(b <= a for a, b in zip(delta_ps, delta_ps[1:])):
        raise WakeError(f"Delta(0..7) must be 8 rising values, got {delta_ps}")
    below = [d for d in range(8) if delta_ps[d] < skew_ps]
    if not below or below[-1] == 7:
        raise WakeError(f"skew {skew_ps} ps is outside Delta(0..7) = {delta_ps}")
    return below[-1], below[-1] + 1


def reading_ps(delta_ps: list[float], codes: list[int]) -> float:
    """The loop's own reading over settled codes: the mean of Delta(code), which a settled
    first-order loop holds at T - offset."""
    if len(delta_ps) != 8 or not codes:
        raise WakeError("a reading needs Delta(0..7) and at least one code")
    if any(not 0 <= c <= 7 for c in codes):
        raise WakeError(f"codes out of 0..7: {codes}")
    return sum(delta_ps[c] for c in codes) / len(codes)


def run_levels(delta_ps: list[float], skew_ps: float, tails: dict[float, list[int]]
               ) -> tuple[int, int]:
    """Levels at skew T, shifted by the loop's static offset as the same bench reads it.

    tails maps each applied skew of the bench (+T and -T) to its last codes; the offset is
    minus the mean of their two readings, so a loop offset common to both runs moves the
    levels and a delay line that does not respond to the skew does not."""
    if sorted(tails) != sorted([skew_ps, -skew_ps]) or skew_ps == 0:
        raise WakeError(f"the offset needs runs at +T and -T, got {sorted(tails)}")
    offset = -sum(reading_ps(delta_ps, c) for c in tails.values()) / 2
    return levels(delta_ps, skew_ps - offset)


def sample_codes(cols: dict[str, list[float]], vhalf: float) -> list[tuple[float, int, bool]]:
    """(time of CLK1 rising edge, code just before it, INT_RST high then) per edge."""
    t, clk, rst = cols["time"], cols["v(clk1)"], cols["v(int_rst)"]
    qs = [cols[f"v(q{k})"] for k in range(1, 8)]
    out = []
    for i in range(1, len(t)):
        if clk[i - 1] < vhalf <= clk[i]:
            j = i - 1
            code = sum(1 for q in qs if q[j] > vhalf)
            out.append((t[i], code, rst[j] > vhalf))
    return out


def wake_time(edges: list[tuple[float, int, bool]], lv: tuple[int, int], t_release: float,
              hold: int = HOLD) -> float | None:
    """Seconds from PD release to the first settled code, or None if it never settles."""
    ok = [(not r) and c in lv for (_t, c, r) in edges]
    for n in range(len(edges) - hold + 1):
        if edges[n][0] > t_release and all(ok[n:n + hold]):
            return edges[n][0] - t_release
    return None


def main(argv: list[str] | None = None) -> int:
    a = sys.argv[1:] if argv is None else argv
    if len(a) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        cols = read_core(a[0])
        delta = [float(x) for x in a[3].split(",")]
        lv = levels(delta, float(a[1]))
        vhalf = max(cols["v(clk1)"]) / 2
        w = wake_time(sample_codes(cols, vhalf), lv, float(a[2]) * 1e-9)
    except (WakeError, ValueError) as e:
        print(f"gtmeas.wake: {e}", file=sys.stderr)
        return 1
    print(f"levels = {lv[0]}")
    print("wake_ns = " + ("none" if w is None else f"{w * 1e9:.3f}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
