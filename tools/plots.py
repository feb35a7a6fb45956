"""Datasheet plots from a sign-off run's own output."""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gtmeas import model, wake  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    """A run folder without what a plot needs."""


def read_values(spec: Path) -> list[dict[str, str]]:
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with path.open() as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise PlotError(f"{path} is not a signoff values table")
    return rows


def shares(spec: Path, png: Path, label: str) -> None:
    """Share errors of the seven cells in every mismatch sample, with the limit."""
    rows = read_values(spec)
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=110)
    found = 0

    # plot each corner's samples beside the cell number
    for n, corner in enumerate(CORNERS):
        xs, ys = [], []
        for k in range(1, 8):
            for r in rows:
                if r["row"] == f"share{k}" and r["where"].split(" ")[0] == corner:
                    xs.append(k + (n - 1) * 0.18)
                    ys.append(float(r["value"]))
        found += len(xs)
        ax.scatter(xs, ys, s=14, color=COLOURS[corner], label=corner)
    if found == 0:
        raise PlotError(f"no share rows in {spec / 'values.csv'}")

    ax.axhline(1, color="k", lw=0.8, ls="--")
    ax.axhline(-1, color="k", lw=0.8, ls="--")
    ax.set_xticks(range(1, 8))
    ax.set_xlabel("cell k")
    ax.set_ylabel("share error, %")
    ax.set_title(f"oscillator share over direct share, minus one ({label})", fontsize=9)
    ax.legend(fontsize=8, ncol=3, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png} ({found} values)")


def wake_plot(spec: Path, png: Path, label: str, release_ns: float = 20.0) -> None:
    """VINT and the applied code from PD release, +150 ps, slow_cold."""
    core = spec / "wake" / "slow_cold" / "p150" / "core.txt"
    if not core.is_file():
        raise PlotError(f"no {core}")
    cols = wake.read_core(core)
    vhalf = max(cols["v(clk1)"]) / 2
    edges = wake.sample_codes(cols, vhalf)
    t_ns = [(t - release_ns * 1e-9) * 1e9 for t in cols["time"]]
    vint = [(a - b) * 1e3 for a, b in zip(cols["v(vint)"], cols["v(vref)"])]

    # draw VINT above and the code below, on one time axis
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=110, sharex=True)
    top.plot(t_ns, vint, lw=0.7)
    top.set_ylabel("VINT - VREF, mV")
    top.grid(alpha=0.3)
    bottom.step([(t - release_ns * 1e-9) * 1e9 for (t, _c, _r) in edges],
                [c for (_t, c, _r) in edges], where="post", lw=0.8)
    rst = [(t - release_ns * 1e-9) * 1e9 for (t, _c, r) in edges if r]
    if rst:
        bottom.axvline(rst[-1], color="k", lw=0.8, ls="--")
        bottom.text(rst[-1] + 3, 6.2, "INT_RST released", fontsize=8)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from PD release, ns")
    bottom.set_ylim(-0.5, 7.5)
    bottom.grid(alpha=0.3)
    top.set_title(f"wake from power-down at +150 ps, slow_cold ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png} ({len(edges)} CLK1 edges)")


def inl_plot(run: Path, png: Path, label: str) -> None:
    """Corrected reading against skew, and its INL beside the raw count's, from a model run."""
    curves = model.inl_curves(run)
    skew = curves["skew"]
    worst_cal = max(abs(v) for v in curves["inl_cal"])
    worst_raw = max(abs(v) for v in curves["inl_raw"])

    # draw the reading above and both INL curves below, on one skew axis
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [1, 1.3]})
    top.plot(skew, curves["reading"], lw=0.9)
    top.set_ylabel("reading, ps")
    top.grid(alpha=0.3)
    bottom.plot(skew, curves["inl_raw"], lw=0.7, color="tab:gray",
                label=f"raw count, worst {worst_raw:.2f} ps")
    bottom.plot(skew, curves["inl_cal"], lw=0.9, color="tab:blue",
                label=f"calibrated, worst {worst_cal:.2f} ps")
    bottom.axhline(1.5, color="k", lw=0.8, ls="--")
    bottom.axhline(-1.5, color="k", lw=0.8, ls="--")
    bottom.set_ylabel("INL, ps")
    bottom.set_xlabel("skew t(CLK2) - t(CLK1), ps")
    bottom.legend(fontsize=8, loc="lower left")
    bottom.grid(alpha=0.3)
    top.set_title(f"reading and INL over -200..+200 ps ({label})", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"plots: wrote {png} ({len(skew)} skews)")


def main(argv: list[str]) -> int:
    if len(argv) == 4 and argv[0] == "--inl":
        run, png, label = Path(argv[1]), Path(argv[2]), argv[3]
        try:
            inl_plot(run, png, label)
        except model.SweepError as e:
            print(f"plots: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 3:
        print("usage: plots.py SIGNOFF_SPEC_DIR OUT_DIR LABEL\n"
              "       plots.py --inl MODEL_RUN_DIR PNG LABEL", file=sys.stderr)
        return 2
    spec, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        shares(spec, out / "shares.png", label)
        wake_plot(spec, out / "wake.png", label)
    except (PlotError, wake.WakeError, KeyError, ValueError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
