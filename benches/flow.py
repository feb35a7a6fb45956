#!/usr/bin/env python3
"""flow: the logic through the stock ORFS flow, routed slack, violations, area and leakage."""
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gtmeas.flow import FlowError, figures  # noqa: E402


def main() -> int:
    work = Path(os.environ.get("GT_FLOW_WORK", ROOT / "build" / "flow"))

    # run the flow and the routed timing
    print(f"flow: running flow/run.sh into {work}", flush=True)
    env = dict(os.environ, GT_FLOW_WORK=str(work))
    run = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    if run.returncode != 0:
        print(f"flow: flow/run.sh failed with exit code {run.returncode}", file=sys.stderr)
        return 1

    # read the reports
    try:
        values = figures(work)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    values["cpu_min"] = cpu_min
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
