"""Figures of the logic's flow run."""

from __future__ import annotations

import json
import re
import sys
from pathlib import Path

USAGE = "Usage: python3 -m gtmeas.flow WORK_FOLDER"
DESIGN = "ihp-sg13g2/gigtick_logic/base"
# Liberty supply of each corner's power-down leakage, V
CORNER_VDD = {"slow": 1.08, "fast": 1.32, "typ": 1.20}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    """Missing, garbled or unusable flow report."""


def read_text(path: str | Path) -> str:
    p = Path(path)
    try:
        return p.read_text()
    except OSError as e:
        raise FlowError(f"{p}: cannot read ({e.strerror})") from None


def worst_slack(text: str, kind: str, name: str = "sta log") -> float:
    """Worst slack in ns from OpenSTA's report_worst_slack -max (setup) or -min (hold)."""
    if kind not in ("max", "min"):
        raise FlowError(f"slack kind must be max or min, got {kind}")
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} 'worst slack {kind}' lines, 1 expected")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"{name}: worst slack {kind} is '{found[0]}', not a number (no timed path?)")
    return float(found[0])


def leakage_w(text: str, name: str = "sta log") -> float:
    """Total leakage power in W from the Total row of OpenSTA's report_power."""
    head = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.M)
    if not head:
        raise FlowError(f"{name}: no report_power table")
    rows = re.findall(r"^Total\s+(.*)$", text[head.end():], re.M)
    if not rows:
        raise FlowError(f"{name}: report_power has no Total row")
    fields = rows[0].split()
    if len(fields) != 5 or not all(re.fullmatch(NUMBER, f) for f in fields[:4]) \
            or not re.fullmatch(NUMBER + "%", fields[4]):
        raise FlowError(f"{name}: Total row '{rows[0].strip()}' is not four powers and a share")
    leak = float(fields[2])
    if leak <= 0:
        raise FlowError(f"{name}: leakage {leak} W is not positive")
    return leak


def pd_leakage_na(text: str, vdd: float, name: str = "sta log") -> float:
    """Power-down leakage current in nA at the Liberty supply vdd, which the log must name."""
    found = re.findall(rf"^== power-down leakage at ({NUMBER}) V\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{name}: {len(found)} power-down headers, 1 expected")
    if abs(float(found[0]) - vdd) > 1e-6:
        raise FlowError(f"{name}: leakage taken at {found[0]} V, {vdd} V expected")
    return leakage_w(text, name) / vdd * 1e9


def route_violations(metrics: dict, name: str = "route metrics") -> int:
    """Violations left after detailed routing, from the route stage's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{name}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name}: {key} is {value!r}, not a count")
    return value


def area_um2(metrics: dict, key: str, name: str = "final metrics") -> float:
    """An area in um2 from the final report's metrics."""
    if key not in metrics:
        raise FlowError(f"{name}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise FlowError(f"{name}: {key} is {value!r}, not an area")
    return float(value)


def read_json(path: str | Path) -> dict:
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise FlowError(f"{path}: not JSON ({e.msg})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a JSON object")
    return data


def figures(work: str | Path) -> dict[str, float]:
    """Every figure of a finished run in WORK (flow/run.sh's work folder)."""
    work = Path(work)
    out: dict[str, float] = {}
    for corner in ("slow", "fast"):
        log = work / f"sta_{corner}.log"
        text = read_text(log)
        out[f"setup_{corner}_ns"] = worst_slack(text, "max", str(log))
        out[f"hold_{corner}_ns"] = worst_slack(text, "min", str(log))
    for corner, vdd in CORNER_VDD.items():
        log = work / f"sta_{corner}.log"
        out[f"leak_pd_{corner}_na"] = pd_leakage_na(read_text(log), vdd, str(log))
    route = work / "logs" / DESIGN / "5_2_route.json"
    out["route_violations"] = route_violations(read_json(route), str(route))
    final = work / "logs" / DESIGN / "6_report.json"
    final_metrics = read_json(final)
    out["area_um2"] = area_um2(final_metrics, "finish__design__core__area", str(final))
    out["cell_area_um2"] = area_um2(final_metrics, "finish__design__instance__area", str(final))
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
