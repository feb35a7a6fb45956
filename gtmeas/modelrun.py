"""Block runs that give the real-number model its parameters."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

from gtmeas import cal, corerun, flash, ngspice, pump

# Cint and each code-injection cap are square cap_cmim of these sides (cells/gt_pfdcp.sch).
# Only their ratio and the gains' product with Cint reach the model, so the kit's typical
# area and perimeter capacitance serve at every corner (the ratio moves 0.6 % at 0.9 x area).
CINT_SIDE_UM, CINJ_SIDE_UM = 8.0, 1.42
CAREA_FF_UM2, CPERIM_FF_UM = 1.5, 0.04

# Q settles in the line's both-high window, about 1.5 ns after CLK1 rises.
Q_DELAY_PS = 1500

STEPS_A_GROUP = 4     # pump bench: a step's own cycle and its three zero-skew cycles
DECKS = {"cal": "benches/cal.sp", "pump": "benches/blocks/pfdcp_gain.sp",
         "flash": "benches/blocks/flash_offset.sp"}


def cap_ff(side_um: float) -> float:
    return CAREA_FF_UM2 * side_um ** 2 + CPERIM_FF_UM * 4 * side_um


def wait_cpu(proc: subprocess.Popen) -> float:
    """Waits for a child and returns its user and system CPU in minutes."""
    _pid, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return (usage.ru_utime + usage.ru_stime) / 60


def start_blocks(root: Path, out: Path, hdr: Path, net: Path, tag: str,
                 decks: dict[str, str]) -> dict[str, subprocess.Popen]:
    """Starts one ngspice process per deck body (folder name -> text) in out/NAME."""
    procs = {}
    for name, text in decks.items():
        ngspice.deck(out / name, root, hdr, net, text)
        procs[name] = ngspice.start(out / name)
        print(f"{tag}: {name} run started", file=sys.stderr)
    return procs


def wait_blocks(procs: dict[str, subprocess.Popen], out: Path, tag: str) -> dict[str, float]:
    """Waits for every started block run; returns their CPU minutes and raises if any failed,
    after all have ended."""
    cpu, bad = {}, []
    for name, proc in procs.items():
        cpu[name] = wait_cpu(proc)
        try:
            ngspice.finish(proc, out / name)
            print(f"{tag}: {name} run done, {cpu[name]:.2f} CPU-minutes", file=sys.stderr)
        except ngspice.SimError as e:
            print(f"{tag}: {name} run failed, {cpu[name]:.2f} CPU-minutes", file=sys.stderr)
            bad.append(str(e))
    if bad:
        raise ngspice.SimError("; ".join(bad))
    return cpu


def block_runs(root: Path, out: Path, hdr: Path, net: Path, tag: str) -> dict[str, float]:
    """The cal, pump and flash decks in parallel, one ngspice process each; returns their CPU
    minutes and raises if any failed, after all have ended."""
    decks = {name: corerun.body(root / deck) for name, deck in DECKS.items()}
    return wait_blocks(start_blocks(root, out, hdr, net, tag, decks), out, tag)


def line_fit(points: list[tuple[float, float]]) -> tuple[float, float]:
    """Slope and intercept of the least-squares line through [(x, y)]."""
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    if n < 2 or sxx == 0:
        raise pump.PumpError("a line needs two distinct skews")
    slope = sum((x - mx) * (y - my) for x, y in points) / sxx
    return slope, my - slope * mx


def pump_parameters(folder: Path, cint: float) -> dict[str, float]:
    """Gains in uA (charge per ps), the levels in mV from VREF, the zero-skew step and the leak
    from the pump gain bench."""
    cols = ngspice.read_wrdata(str(folder / pump.DATA), pump.COLUMNS + ("v(vint)",), pump.PumpError)
    steps = pump.cycles(cols)
    fit = pump.fit(steps)

    # VREF is VINT while INT_RST holds it on the virtual ground, before its first release
    t = cols["time"]
    release = cal.crossings(t, cols["v(intrst)"], cols["v(vdda)"][0] / 2, rising=False)[0]
    vref = pump.value_at(t, cols["v(vint)"], release - 1e-9)

    # VINT of each level at the bench's samples, and the zero-skew charge of each level
    a_edges = [x for x in cal.crossings(t, cols["v(a7)"], cols["v(vdda)"][0] / 2) if x > release]
    level_v = {tag: [] for tag in pump.LEVELS}
    for x in a_edges:
        tag = int(round(pump.value_at(t, cols["v(tag)"], x)))
        if tag in level_v and x + pump.SAMPLE_AFTER <= t[-1]:
            level_v[tag].append(pump.value_at(t, cols["v(vint)"], x + pump.SAMPLE_AFTER))
    params = {}
    zero = {}
    for tag, name in pump.LEVELS.items():
        if not level_v[tag]:
            raise pump.PumpError(f"level {name} has no samples")
        params[f"level_{name}_mv"] = (sum(level_v[tag]) / len(level_v[tag]) - vref) * 1e3
        params[f"kup_{name}_ua"] = fit[f"up_gain_{name}_mv_per_ps"] * cint
        params[f"kdn_{name}_ua"] = fit[f"down_gain_{name}_mv_per_ps"] * cint
        group = pump.groups(steps, tag)
        _s, up0 = line_fit([(s, q) for s, q in group if s > 0])
        _s, dn0 = line_fit([(s, q) for s, q in group if s < 0])
        zero[name] = (up0 + dn0) / 2 / STEPS_A_GROUP * 1e3
    span = params["level_high_mv"] - params["level_low_mv"]
    params["q0_mv"] = fit["zero_step_mv"]
    params["leak_ff"] = cint * (zero["high"] - zero["low"]) / span
    params["gain_mismatch_pct"] = fit["gain_mismatch_pct"]
    params["vdda_v"] = cols["v(vdda)"][0]
    for name in pump.LEVELS.values():
        params[f"zero_{name}_mv"] = zero[name]
    return params


def flash_parameters(folder: Path, cint: float) -> dict[str, float]:
    path = folder / "run.log"
    if not path.is_file():
        raise flash.FlashError(f"no flash run log {path}")
    offsets, taps = flash.read_log(path.read_text(errors="replace"))
    vref = taps[3]
    params = {}
    for k in range(1, 8):
        params[f"thr{k}_mv"] = (taps[k - 1] - vref) * 1e3
        params[f"os{k}_mv"] = offsets[k - 1]
    # charge drawn from VINT lowers it; aC over fF is mV
    for c, charge in enumerate(flash.kickback(str(folder))):
        params[f"kick{c}_mv"] = -charge * 1e18 / cint
    return params


def cal_parameters(direct: Path, oscillator: Path) -> tuple[dict[str, float], list[int]]:
    """Delta(D) from the direct settings in one folder, the periods and registers from the
    oscillator settings in another (or the same)."""
    delta, _per, _laps = cal.measure(str(direct), oscillator=False)
    _delta, per, laps = cal.measure(str(oscillator), direct=False)
    short = cal.short_settings(per, laps)
    if short:
        raise cal.CalError(f"oscillator stopped or ran too few laps in {short}")
    dk = cal.registers([per[s] for s in cal.PATH_A], [per[s] for s in cal.PATH_B])
    params = {f"delta{d}_ps": delta[d] * 1e12 for d in range(8)}
    for d in range(8):
        params[f"pa{d}_ps"] = per[f"pa{d}"] * 1e12
        params[f"pb{d}_ps"] = per[f"pb{d}"] * 1e12
    return params, dk


def write_params(path: Path, params: dict[str, float]) -> None:
    lines = ["# gt_model parameters from this run's block runs"]
    lines += [f"{name} {value:.6g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def build_sweep(root: Path, folder: Path) -> subprocess.Popen:
    """Starts Icarus on the model and its sweep top, writing folder/model_sweep.vvp."""
    return subprocess.Popen(["iverilog", "-g2012", "-Wall", "-s", "model_sweep",
                             "-o", str(folder / "model_sweep.vvp"),
                             str(root / "model" / "gt_model.sv"),
                             str(root / "benches" / "model_sweep.sv")])


def parameters(out: Path, direct: Path | None = None,
               oscillator: Path | None = None) -> tuple[Path, list[int], dict[str, float]]:
    """The model's parameter file from the block runs in out, the registers, and the pump's
    own figures. The cal settings come from out/cal unless the direct and oscillator settings
    ran in folders of their own."""
    cint = cap_ff(CINT_SIDE_UM)
    calp, dk = cal_parameters(direct or out / "cal", oscillator or out / "cal")
    pumpp = pump_parameters(out / "pump", cint)
    flashp = flash_parameters(out / "flash", cint)
    params = {"cint_ff": cint,
              "inj_mv": pumpp["vdda_v"] * 1e3 * cap_ff(CINJ_SIDE_UM) / cint,
              "q_delay_ps": Q_DELAY_PS, "osc_stop": 0}
    for name in ("q0_mv", "leak_ff", "level_low_mv", "level_mid_mv", "level_high_mv"):
        params[name] = pumpp[name]
    for side in ("kup", "kdn"):
        for level in ("low", "mid", "high"):
            params[f"{side}_{level}_ua"] = pumpp[f"{side}_{level}_ua"]
    params.update(flashp)
    params.update(calp)
    file = out / "gt_model.params"
    write_params(file, params)
    return file, dk, {**pumpp, "sum_ps": (calp["delta7_ps"] - calp["delta0_ps"]) / 2}
