"""Shared steps of the whole-core command benches (tdc, wake): the calibration run that gives
the registers, and whole-core runs with the logic co-simulated, one ngspice process each."""

from __future__ import annotations

from pathlib import Path

from gtmeas import cal, ngspice


def body(path: Path) -> str:
    """A deck's lines after its title line."""
    return path.read_text().split("\n", 1)[1]


def calibrate(root: Path, out: Path, hdr: Path, net: Path) -> tuple[list[float], list[int]]:
    """Runs the cal deck at this corner: Delta(0..7) in ps and the registers d1..d7 as the logic
    counts them (gtmeas.cal). Raises on a failed run or a stopped oscillator."""
    cdir = out / "cal"
    ngspice.deck(cdir, root, hdr, net, body(root / "benches" / "cal.sp"))
    ngspice.finish(ngspice.start(cdir), cdir)
    delta, per, _laps = cal.measure(cal.read_wrdata(str(cdir / "cal.txt")))
    stopped = [s for s in per if per[s] is None]
    if stopped:
        raise cal.CalError(f"oscillator stopped in settings {stopped}")
    figs = dict(cal.figures(delta, [per[8 + d] for d in range(8)],
                            [per[16 + d] for d in range(8)]))
    return [d * 1e12 for d in delta], [int(figs[f"d{k}"]) for k in range(1, 8)]


def core_runs(root: Path, out: Path, hdr: Path, net: Path, dk: list[int],
              runs: dict[str, dict[str, str]],
              logic: str = "gt_conv_cosim.vvp") -> dict[str, str]:
    """Starts one whole-core run per entry of `runs` (name -> template fields SKEW, STOP, PD,
    PFROM), all in parallel, with the logic build `logic` of build/cosim, and returns their
    logs; raises if any fails."""
    vvp = root / "build" / "cosim" / logic
    if not vvp.is_file():
        raise ngspice.SimError(f"{vvp.name} is not built (make cosim)")
    args = " ".join([f'"{vvp}"'] + [f'"+dk{k}:{v}"' for k, v in enumerate(dk, 1)])
    template = body(root / "benches" / "tdc_core.sp")
    procs = {}
    for name, fields in runs.items():
        text = template.replace("@SIMARGS@", args)
        for key, val in fields.items():
            text = text.replace(f"@{key}@", val)
        if "@" in text:
            raise ngspice.SimError(f"{name}: a template field is left unfilled")
        ngspice.deck(out / name, root, hdr, net, text)
        procs[name] = ngspice.start(out / name)
    # wait for every run before raising, so none is left running
    results = {}
    for name, p in procs.items():
        try:
            results[name] = ngspice.finish(p, out / name)
        except ngspice.SimError as e:
            results[name] = e
    bad = [str(v) for v in results.values() if isinstance(v, Exception)]
    if bad:
        raise ngspice.SimError("; ".join(bad))
    return results
