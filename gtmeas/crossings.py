"""Crossings table of the block benches."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

# A figure is an echoed `name = number` line, one space each side. ngspice pads its own meas
# lines, so they never match.
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S*)\s*$")
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
LSB_MV = 40.0
HEAD = ("block", "bench", "corner", "figure", "value", "budget", "verdict")


class CrossingsError(ValueError):
    """A run whose output cannot be read."""


def read_figures(text: str) -> dict[str, float]:
    """The echoed figures of a run log, in order. A figure line whose value is not a finite
    number raises, so a failed meas never reads as a value."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise CrossingsError(f"figure {name} is not a number: '{raw}'") from None
        if not math.isfinite(value):
            raise CrossingsError(f"figure {name} is not finite: '{raw}'")
        figures[name] = value
    return figures


def read_vdd(deck_text: str) -> float:
    match = VDD_PARAM.search(deck_text)
    if not match:
        raise CrossingsError("run.sp has no .param vdd")
    return float(match.group(1))


def at_most(limit):
    return (f"<= {limit:g}", lambda v: v <= limit)


def at_least(limit, strict=False):
    if strict:
        return (f"> {limit:g}", lambda v: v > limit)
    return (f">= {limit:g}", lambda v: v >= limit)


def exactly(target):
    return (f"= {target:g}", lambda v: v == target)


def within(low, high):
    return (f"{low:g}..{high:g}", lambda v: low <= v <= high)


def derived(block: str, fig: dict[str, float], vdd: float) -> dict[str, float]:
    """Figures computed from the printed ones; a missing input leaves its figure out, and the
    budget check then reports it missing."""
    out: dict[str, float] = {}
    if block == "gt_dline":
        deltas = [fig.get(f"delta{k}_ps") for k in range(8)]
        if None not in deltas:
            out["min_step_ps"] = min(b - a for a, b in zip(deltas, deltas[1:]))
        # Take the deck's ideal IB_DL source off the power. It draws from VDDA, and that
        # current belongs to gt_bias in the core.
        if "power_uw" in fig:
            out["own_power_uw"] = fig["power_uw"] - 40.0 * vdd / 1.2 * vdd
    elif block == "gt_osc":
        if "pa0_ps" in fig and "pa7_ps" in fig:
            out["pa7_minus_pa0_ps"] = fig["pa7_ps"] - fig["pa0_ps"]
        if fig.get("pa0_ps", 0) > 0 and "pdiv_ps" in fig:
            out["div_ratio"] = fig["pdiv_ps"] / fig["pa0_ps"]
    return out


def budgets(block: str, vdd: float) -> dict[str, tuple]:
    """Each block's own budgets by figure: (text, check)."""
    if block == "gt_bias":
        return {"start_ns": at_most(100), "vr_start_ns": at_most(100)}
    if block == "gt_dline":
        return {"sum_ps": within(260, 420), "min_step_ps": at_least(0, strict=True),
                "own_power_uw": at_most(300)}
    if block == "gt_osc":
        return {"pa7_minus_pa0_ps": at_least(0, strict=True), "div_ratio": within(15.8, 16.2)}
    if block == "gt_flash":
        return {"ok_total_of_56": exactly(56), "t1_worst_ps": at_most(250),
                "flash_power_uw": at_most(350), "i_ladder_ua": at_most(40)}
    if block == "gt_pfdcp":
        # settled to 0.1 LSB by CKC; the ladder is ratiometric
        settle = round(0.1 * LSB_MV * vdd / 1.2, 3)
        return {"vint_err_ckc_mv": at_most(settle), "dvint_up_mv": at_least(0, strict=True),
                "dvint_dn_mv": ("< 0", lambda v: v < 0), "pfdcp_power_uw": at_most(350)}
    raise CrossingsError(f"unknown block '{block}'")


def fail_row(block, bench, corner, why):
    return (block, bench, corner, "-", "-", "-", f"FAIL ({why})")


def judge_run(block: str, deck: str, corner: str, rc_file: Path, folder: Path) -> list[tuple]:
    """The table lines of one run: every printed and derived figure, each judged where the
    block has a budget for it. A run that did not finish or printed no figure is one FAIL
    line; a budgeted figure that is missing is a FAIL line of its own."""
    bench = Path(deck).stem
    try:
        rc = int(rc_file.read_text().strip())
    except (OSError, ValueError):
        return [fail_row(block, bench, corner, "not run")]
    log_path = folder / "run.log"
    if rc != 0:
        return [fail_row(block, bench, corner, f"gtsim exit {rc}, log {log_path}")]
    try:
        figures = read_figures(log_path.read_text(errors="replace"))
        vdd = read_vdd((folder / "run.sp").read_text())
    except OSError as e:
        return [fail_row(block, bench, corner, f"cannot read {e.filename}")]
    except CrossingsError as e:
        return [fail_row(block, bench, corner, str(e))]
    if not figures:
        return [fail_row(block, bench, corner, "no figure printed")]

    figures.update(derived(block, figures, vdd))
    budget_of = budgets(block, vdd)
    rows = []
    for name, value in figures.items():
        if name in budget_of:
            text, ok = budget_of[name]
            rows.append((block, bench, corner, name, f"{value:.4g}", text,
                         "pass" if ok(value) else "FAIL"))
        else:
            rows.append((block, bench, corner, name, f"{value:.4g}", "-", "-"))
    for name, (text, _) in budget_of.items():
        if name not in figures:
            rows.append((block, bench, corner, name, "-", text, "FAIL (not printed)"))
    return rows


def format_table(rows: list[tuple]) -> str:
    widths = [max(len(str(r[i])) for r in [HEAD] + rows) for i in range(len(HEAD))]
    lines = ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip()
             for r in [HEAD] + rows]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) < 2:
        print("usage: python3 -m gtmeas.crossings OUT BLOCK,DECK,CORNER,RC_FILE,RUN_FOLDER ...",
              file=sys.stderr)
        return 2
    rows = []
    for entry in argv[1:]:
        parts = entry.split(",")
        if len(parts) != 5:
            print(f"crossings: bad entry '{entry}'", file=sys.stderr)
            return 2
        block, deck, corner, rc_file, folder = parts
        rows += judge_run(block, deck, corner, Path(rc_file), Path(folder))
    table = format_table(rows)
    out = Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table)
    print(table, end="")
    failed = sum(r[6].startswith("FAIL") for r in rows)
    judged = sum(r[6] != "-" for r in rows)
    print(f"crossings: {failed} FAIL of {judged} judged lines, {len(rows)} lines in {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
