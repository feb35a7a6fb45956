"""Shared steps of the whole-core command benches."""

from __future__ import annotations

from pathlib import Path

from gtmeas import cal, ngspice


def body(path: Path) -> str:
    """A deck's lines after its title line."""
    return path.read_text().split("\n", 1)[1]


def switch_off(text: str, part: str) -> str:
    """The cal deck with one group of settings ('direct' or 'oscillator') turned off."""
    line = f"let {part} = 1"
    if text.count(line) != 1:
        raise cal.CalError(f"the cal deck has no single '{line}' line")
    return text.replace(line, f"let {part} = 0")


def oscillator_deck(text: str) -> str:
    """The cal deck with its direct settings turned off."""
    return switch_off(text, "direct")


def direct_deck(text: str) -> str:
    """The cal deck with its oscillator settings turned off."""
    return switch_off(text, "oscillator")


def calibrate(root: Path, out: Path, hdr: Path, net: Path) -> tuple[list[float], list[int]]:
    """Runs the oscillator settings of the cal deck at this corner and returns the code levels
    in ps and the registers d1..d7 as the logic counts them (gtmeas.cal). The levels are the
    oscillator-derived steps (gtmeas.cal.oscillator_delta), not the direct Delta(D): they differ
    from it by a constant and by the share errors, and the wake bench's levels do not depend on
    a constant. Raises on a failed run, a stopped oscillator or too few laps."""
    cdir = out / "cal"
    ngspice.deck(cdir, root, hdr, net, oscillator_deck(body(root / "benches" / "cal.sp")))
    ngspice.finish(ngspice.start(cdir), cdir)
    _delta, per, laps = cal.measure(str(cdir), direct=False)
    short = cal.short_settings(per, laps)
    if short:
        raise cal.CalError(f"oscillator stopped or ran too few laps in {short}")
    dk = cal.registers([per[s] for s in cal.PATH_A], [per[s] for s in cal.PATH_B])
    if not sum(dk) > 0:
        raise cal.CalError(f"registers {dk} do not add up to a positive sum")
    return [v * 1e12 for v in cal.oscillator_delta(dk)], dk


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
