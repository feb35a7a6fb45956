"""Running ngspice for the project's command benches (tdc, stab): one run, one folder, one
thread. A run is given the corner header and the cells' netlist that signoff hands the bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and the kit's OSDI models through its own .spiceinit."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class SimError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def spiceinit(folder: Path, root: Path) -> None:
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / (o + '.osdi')}" for o in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(folder: Path, root: Path, header: Path, netlist: Path, body: str) -> Path:
    """Writes folder/run.sp: a title, the corner header, the cells, then the bench body."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, root)
    text = (f"* {folder.name}\n{header.read_text()}\n.include {netlist}\n"
            f".option method=gear reltol=1e-4\n{body}\n")
    path = folder / "run.sp"
    path.write_text(text)
    return path


def start(folder: Path) -> subprocess.Popen:
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def finish(proc: subprocess.Popen, folder: Path) -> str:
    """Waits for a started run (signoff's bench limit bounds it); raises SimError on a
    non-zero exit or an error line in the log."""
    rc = proc.wait()
    log = (folder / "run.log").read_text(errors="replace")
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if rc != 0 or bad:
        raise SimError(f"{folder}: ngspice exit {rc}; {bad[:3]}")
    return log
