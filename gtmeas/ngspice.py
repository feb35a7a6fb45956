"""ngspice runs of the command benches."""

from __future__ import annotations

import math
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


def read_wrdata(path, columns, error):
    """Reads a wrdata file with a header into {name: list of floats}, 'time' first; raises
    `error` on a missing file, a garbled or non-finite line, a missing column or a time that
    does not rise."""
    if not os.path.isfile(path):
        raise error('no data file %s' % path)
    with open(path) as f:
        head = f.readline().split()
        if not head or head[0].lower() != 'time':
            raise error('%s: no wrdata header (set wr_vecnames)' % path)
        names = [h.lower() for h in head]
        cols = {n: [] for n in names}
        for ln, line in enumerate(f, 2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(names):
                raise error('%s:%d: %d fields, header has %d' % (path, ln, len(parts), len(names)))
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise error('%s:%d: not a number' % (path, ln)) from None
            if any(math.isnan(v) or math.isinf(v) for v in vals):
                raise error('%s:%d: not finite' % (path, ln))
            for n, v in zip(names, vals):
                cols[n].append(v)
    missing = [c for c in columns if c not in cols]
    if missing:
        raise error('%s: missing columns %s' % (path, ' '.join(missing)))
    t = cols['time']
    if len(t) < 2:
        raise error('%s: no samples' % path)
    if any(b < a for a, b in zip(t, t[1:])):
        raise error('%s: time does not rise' % path)
    return cols
