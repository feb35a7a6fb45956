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


def pulse_charge(freq: list[float], density: list[float], on_s: float,
                 period: float = PERIOD_S, cycles: int = NFRAME) -> float:
    """RMS charge that a current noise of one-sided density S(f) (A/rtHz) lets through a train
    of `cycles` pulses, each `on_s` long, one a period: the integral of
    S(f)^2 [sin(pi f t) / (pi f)]^2 [sin(N pi f T) / sin(pi f T)]^2. Noise slower than the
    frame adds coherently (N^2 t^2 S^2), white noise as N independent pulses (N S^2 t / 2).
    The comb is the Fejer sum N + 2 sum_m (N - m) cos(2 pi m f T), integrated exactly over
    each step of the grid, so a coarse grid does not miss its peaks at multiples of 1/T."""
    if on_s <= 0 or period <= 0 or on_s > period or cycles < 1:
        raise NoiseError("a pulse needs 0 < on time <= period and at least one cycle")
    if len(freq) != len(density) or len(freq) < 2:
        raise NoiseError("a spectrum needs matching frequency and density, two points at least")

    def window(f: float) -> float:
        return (math.sin(math.pi * f * on_s) / (math.pi * f)) ** 2

    def comb_integral(f0: float, f1: float) -> float:
        total = cycles * (f1 - f0)
        for m in range(1, cycles):
            w = 2 * math.pi * m * period
            total += 2 * (cycles - m) * (math.sin(w * f1) - math.sin(w * f0)) / w
        return total

    total = 0.0
    for f0, f1, d0, d1 in zip(freq, freq[1:], density, density[1:]):
        total += comb_integral(f0, f1) * (d0 * d0 * window(f0) + d1 * d1 * window(f1)) / 2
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
    for k in range(NCELL + 1):
        if f"delta{k}_ps" not in params:
            raise NoiseError(f"{path}: no delta{k}_ps")
    return params


def largest_step_ps(params: dict[str, float]) -> float:
    """The largest code step of the loop's balance points delta0..delta7, in ps: the longest
    residue pulse that the leading pump adds to the PFD's reset."""
    steps = [params[f"delta{k + 1}_ps"] - params[f"delta{k}_ps"] for k in range(NCELL)]
    if min(steps) <= 0:
        raise NoiseError("the balance points delta0..delta7 do not rise")
    return max(steps)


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


def frame_ps(pump_charge_c: float, pump_ua: float, ota_step_mv: float, flash_mv: float,
             jitter_cycle_ps: float, gain_mv_per_ps: float,
             cycles: int = NFRAME) -> dict[str, float]:
    """One frame's word error, rms in ps, from its parts. The pump's charge noise over the
    frame's pulses and the edge jitter enter as the skew does, so they are divided by the
    frame's charge per ps and averaged over its cycles. VINT's noise from the OTA and the
    comparators' noise are shaped as the quantiser's error: only the change between the
    frame's first and last decision remains."""
    if cycles < 1 or gain_mv_per_ps <= 0 or pump_ua <= 0:
        raise NoiseError("a frame needs cycles, a positive loop gain and a pump current")
    if min(pump_charge_c, ota_step_mv, flash_mv, jitter_cycle_ps) < 0:
        raise NoiseError("a negative rms")
    parts = {"pump_frame_ps": pump_charge_c / (pump_ua * 1e-6) / cycles * 1e12,
             "ota_frame_ps": ota_step_mv / (gain_mv_per_ps * cycles),
             "flash_frame_ps": math.sqrt(2) * flash_mv / (gain_mv_per_ps * cycles),
             "dline_frame_ps": jitter_cycle_ps / math.sqrt(cycles)}
    parts["frame_rms_ps"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


def path_nodes(path: str) -> list[str]:
    """The inverter outputs an edge passes in path a or b, in order."""
    first, second = {"a": ("ax", "pa"), "b": ("bx", "pb")}[path]
    return [f"{name}{k}" for k in range(STAGES) for name in (first, second)]


def estimate(pump: Path, flash: Path, dline: Path, timing: Path,
             params: Path) -> dict[str, float]:
    """The figures from the noise runs' folders, the PFD timing run and the model's
    parameters."""
    p = read_params(params)
    cint = p["cint_ff"]
    figures: dict[str, float] = {}

    # pump: each current's noise into VG while its switch is on, for the PFD's reset plus the
    # largest residue a cycle, a bound for both pumps
    reset = read_figures(Path(timing) / "run.log")
    if "reset_ps" not in reset or not reset["reset_ps"] > 0:
        raise NoiseError("no positive reset_ps in the PFD timing run's log")
    on_ps = reset["reset_ps"] + largest_step_ps(p)
    figures["pump_on_ps"] = on_ps
    charge2 = 0.0
    for phase in ("up", "dn"):
        freq, out, _ = read_spectrum(Path(pump) / f"pump_inoise_{phase}")
        q = pulse_charge(freq, out, on_ps * 1e-12)
        figures[f"pump_{phase}_ac"] = q * 1e18
        charge2 += q * q

    # OTA: VINT's change over a frame with the pump idle, as the flash sees it
    freq, out, _ = read_spectrum(Path(pump) / "pump_noise_idle")
    figures["vint_frame_step_mv"] = sample_step(freq, out, NFRAME * PERIOD_S) * 1e3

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

    current = (p["kup_mid_ua"] + p["kdn_mid_ua"]) / 2
    figures.update(frame_ps(math.sqrt(charge2), current, figures["vint_frame_step_mv"],
                            worst_flash, jitter, current / cint))
    return figures


def main(argv: list[str]) -> int:
    if len(argv) != 6:
        print("usage: python3 -m gtmeas.noise PUMP_RUN FLASH_RUN DLINE_RUN TIMING_RUN PARAMS",
              file=sys.stderr)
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
