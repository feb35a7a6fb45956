"""Noise estimate of the clocked loop."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

PERIOD_S = 4e-9       # one CLK1 cycle
NFRAME = 48
NCELL = 7
STAGES = 8
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")


class NoiseError(Exception):
    """A spectrum, log or parameter that cannot be read."""


def read_spectrum(path: Path) -> tuple[list[float], list[float], list[float] | None]:
    """frequency, output density (V/rtHz) and, where written, the input-referred density, from
    an ngspice wrdata file of a noise run. Refuses a missing or garbled file, a frequency that
    does not rise, and a density that is not a positive number (the kit's negative thermal
    noise of a fully-on device shows as nan or zero)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:2] != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: no noise header")
    width = len(lines[0].split())
    if width not in (2, 3):
        raise NoiseError(f"{path}: {width} columns")
    freq, out, inp = [], [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != width:
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, need {width}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number") from None
        if any(not math.isfinite(v) or v <= 0 for v in values):
            raise NoiseError(f"{path}:{number}: a value that is not a positive number")
        if freq and values[0] <= freq[-1]:
            raise NoiseError(f"{path}:{number}: frequency does not rise")
        freq.append(values[0])
        out.append(values[1])
        if width == 3:
            inp.append(values[2])
    if len(freq) < 10:
        raise NoiseError(f"{path}: {len(freq)} points, need at least 10")
    return freq, out, (inp if width == 3 else None)


def integrate(freq: list[float], density: list[float], weight=None) -> float:
    """Trapezoid sum of density^2 * weight(f) over the sweep, in V^2."""
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseError("a spectrum needs matching frequency and density, two points at least")
    w = weight or (lambda f: 1.0)
    power = [d * d * w(f) for f, d in zip(freq, density)]
    return sum((f1 - f0) * (p0 + p1) / 2
               for f0, f1, p0, p1 in zip(freq, freq[1:], power, power[1:]))


def sample_step(freq: list[float], density: list[float], period: float = PERIOD_S) -> float:
    """RMS change of a node over one sample, sqrt of the integral of S(f) 4 sin^2(pi f T).
    Where the grid is too coarse to follow the weight (a step over a tenth of 1/T), its
    mean of 2 is taken instead."""
    if period <= 0:
        raise NoiseError(f"period {period} is not positive")
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseError("a spectrum needs matching frequency and density, two points at least")
    total = 0.0
    for f0, f1, d0, d1 in zip(freq, freq[1:], density, density[1:]):
        if (f1 - f0) * period > 0.1:
            w0 = w1 = 2.0
        else:
            w0, w1 = (4 * math.sin(math.pi * f * period) ** 2 for f in (f0, f1))
        total += (f1 - f0) * (d0 * d0 * w0 + d1 * d1 * w1) / 2
    return math.sqrt(total)


def input_referred(freq: list[float], out: list[float], inp: list[float]) -> float:
    """Whole-band output noise over the low-frequency gain (V rms at the input)."""
    gain = out[0] / inp[0]
    if not math.isfinite(gain) or gain <= 0:
        raise NoiseError("no gain from the spectra")
    return math.sqrt(integrate(freq, out)) / gain


def read_figures(log: Path) -> dict[str, float]:
    """Every "name = number" line of a run log, each name once."""
    log = Path(log)
    if not log.is_file():
        raise NoiseError(f"no run log {log}")
    figures: dict[str, float] = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise NoiseError(f"{log}: {name} printed twice")
        if not math.isfinite(value):
            raise NoiseError(f"{log}: {name} is not a number")
        figures[name] = value
    return figures


def read_params(path: Path) -> dict[str, float]:
    """cint_ff and the mid-level pump gains from a model parameter file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no parameter file {path}")
    params = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2:
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise NoiseError(f"{path}: {fields[0]} is not a number") from None
    for name in ("cint_ff", "kup_mid_ua", "kdn_mid_ua"):
        if name not in params or not params[name] > 0:
            raise NoiseError(f"{path}: no positive {name}")
    return params


def pump_ps(step_mv: float, cint_ff: float, gain_ua: float) -> float:
    """A VINT step across Cint as the pulse time of a pump of gain_ua (1 uA = 1 aC/ps)."""
    if cint_ff <= 0 or gain_ua <= 0 or step_mv < 0:
        raise NoiseError("Cint and the pump gain must be positive, the step not negative")
    return step_mv * cint_ff / gain_ua


def edge_jitter_ps(noise_v: list[float], slew_v_per_ns: list[float]) -> float:
    """RSS of each inverter's output noise over its slew, in ps."""
    if len(noise_v) != len(slew_v_per_ns) or not noise_v:
        raise NoiseError("each inverter needs its noise and its slew")
    if any(s <= 0 for s in slew_v_per_ns) or any(v < 0 for v in noise_v):
        raise NoiseError("a slew that is not positive or a negative noise")
    return math.sqrt(sum((v / s * 1e3) ** 2 for v, s in zip(noise_v, slew_v_per_ns)))


def check_switching(node: str, mid_v: float, supply_v: float) -> None:
    """The held inverter's output must sit within 2 % of the supply of mid supply."""
    if supply_v <= 0 or abs(mid_v - supply_v / 2) > 0.02 * supply_v:
        raise NoiseError(f"{node} rests at {mid_v} V, not at its switching point")


def frame_ps(pump_cycle_ps: float, flash_mv: float, jitter_cycle_ps: float,
             gain_mv_per_ps: float, cycles: int = NFRAME) -> dict[str, float]:
    """One frame's word error, rms in ps, from the three parts. The pump's charge and the
    edge jitter enter every cycle as the skew does and average over the frame; the comparator
    noise is shaped as the quantiser's error, so only its first and last samples remain."""
    if cycles < 1 or gain_mv_per_ps <= 0:
        raise NoiseError("a frame needs cycles and a positive loop gain")
    if min(pump_cycle_ps, flash_mv, jitter_cycle_ps) < 0:
        raise NoiseError("a negative rms")
    parts = {"pump_frame_ps": pump_cycle_ps / math.sqrt(cycles),
             "flash_frame_ps": math.sqrt(2) * flash_mv / (gain_mv_per_ps * cycles),
             "dline_frame_ps": jitter_cycle_ps / math.sqrt(cycles)}
    parts["frame_rms_ps"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


def path_nodes(path: str) -> list[str]:
    """The inverter outputs an edge passes in path a or b, in order."""
    first, second = {"a": ("ax", "pa"), "b": ("bx", "pb")}[path]
    return [f"{name}{k}" for k in range(STAGES) for name in (first, second)]


def estimate(pump: Path, flash: Path, dline: Path, params: Path) -> dict[str, float]:
    """The figures from the three noise runs' folders and the model's parameters."""
    p = read_params(params)
    cint = p["cint_ff"]
    figures: dict[str, float] = {}

    # integrator: VINT's change over one sample, as pulse time of its own pump
    worst_pump = 0.0
    for phase, gain in (("up", p["kup_mid_ua"]), ("dn", p["kdn_mid_ua"])):
        freq, out, _ = read_spectrum(Path(pump) / f"pump_noise_{phase}")
        step_mv = sample_step(freq, out) * 1e3
        figures[f"vint_step_{phase}_mv"] = step_mv
        figures[f"pump_{phase}_ps"] = pump_ps(step_mv, cint, gain)
        worst_pump = max(worst_pump, figures[f"pump_{phase}_ps"])

    # comparators: preamp noise at the input, worst of the seven
    worst_flash = 0.0
    for k in range(1, NCELL + 1):
        freq, out, inp = read_spectrum(Path(flash) / f"flash_noise_{k}")
        if inp is None:
            raise NoiseError(f"flash_noise_{k}: no input-referred density")
        figures[f"flash{k}_mv"] = input_referred(freq, out, inp) * 1e3
        worst_flash = max(worst_flash, figures[f"flash{k}_mv"])

    # delay line: each inverter an edge passes, in both paths
    logged = read_figures(Path(dline) / "run.log")
    if "supply_v" not in logged:
        raise NoiseError("no supply_v in the delay line's log")
    paths = []
    for path in ("a", "b"):
        noise, slew = [], []
        for node in path_nodes(path):
            for name in (f"slew_{node}", f"mid_{node}"):
                if name not in logged:
                    raise NoiseError(f"no {name} in the delay line's log")
            check_switching(node, logged[f"mid_{node}"], logged["supply_v"])
            freq, out, _ = read_spectrum(Path(dline) / f"dline_noise_{node}")
            noise.append(math.sqrt(integrate(freq, out)))
            slew.append(logged[f"slew_{node}"])
        figures[f"jitter_{path}_ps"] = edge_jitter_ps(noise, slew)
        paths.append(figures[f"jitter_{path}_ps"])
    jitter = math.hypot(*paths)

    gain = (p["kup_mid_ua"] + p["kdn_mid_ua"]) / 2 / cint
    figures.update(frame_ps(worst_pump, worst_flash, jitter, gain))
    return figures


def main(argv: list[str]) -> int:
    if len(argv) != 5:
        print("usage: python3 -m gtmeas.noise PUMP_RUN FLASH_RUN DLINE_RUN PARAMS", file=sys.stderr)
        return 2
    try:
        figures = estimate(*(Path(a) for a in argv[1:]))
    except NoiseError as e:
        print(f"gtmeas.noise: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
