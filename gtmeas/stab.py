"""Loop gain by voltage injection at a gate."""
import math
import re
import subprocess
from pathlib import Path
from gtmeas.ngspice import spiceinit

GATE_SIDE = "STAB_X"
INJ = "VSTAB_INJ"


class StabError(RuntimeError):
    """A netlist, a device or a loop gain that can't give a phase margin."""


def logical_lines(text):
    """Join SPICE continuation lines (a leading '+') onto the line they continue."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise StabError("continuation line with nothing to continue")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text):
    """Map of lower-case subckt name -> (ports, body lines) of every .subckt ... .ends in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise StabError(f"nested .subckt in {current[0]}")
            if len(words) < 2:
                raise StabError("a .subckt line without a name")
            current = (words[1].lower(), [w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if current is None:
                raise StabError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise StabError(f"subckt {current[0]} has no .ends: the netlist is cut short")
    if not found:
        raise StabError("the netlist holds no .subckt")
    return found


def broken_copy(netlist_text, cell, device, new_name):
    """The text of a .subckt new_name: cell with device's gate moved to STAB_X and VSTAB_INJ inserted.

    The device is a MOS instance (its gate is cut) or, in behavioural test loops, a linear E or G
    source (its positive control input is cut). Returns (text, driver_net). Raises StabError when
    the cell or the device is missing, appears more than once, or is of another kind."""
    cells = subckts(netlist_text)
    if cell.lower() not in cells:
        raise StabError(f"cell {cell} is not in the netlist")
    ports, body = cells[cell.lower()]
    hits = [i for i, line in enumerate(body) if line.split() and line.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise StabError(f"device {device} found {len(hits)} times in {cell}")
    words = body[hits[0]].split()
    first = words[0][0].upper()
    if first == "X" and len(words) >= 6 and re.search(r"_(nmos|pmos)$", words[5].lower()):
        pin = 2  # X d g s b model: the gate
    elif first in "EG" and len(words) >= 6 and not any("=" in w or "(" in w for w in words[1:5]):
        pin = 3  # E/G n+ n- nc+ nc- gain: the positive control input, a gate-like input of a model
    else:
        raise StabError(f"{device} is neither a MOS instance 'X d g s b model' nor a linear E/G source: {body[hits[0]]}")
    driver = words[pin]
    if driver.upper() == GATE_SIDE:
        raise StabError(f"{device} is already broken")
    words[pin] = GATE_SIDE
    new_body = list(body)
    new_body[hits[0]] = " ".join(words)
    new_body.append(f"{INJ} {GATE_SIDE} {driver} DC 0 AC 1")
    text = "\n".join([f".subckt {new_name} {' '.join(ports)}", *new_body, f".ends {new_name}"]) + "\n"
    return text, driver


def parse_wrdata(text):
    """(freq, T) from ngspice 'wrdata' of one complex vector: lines 'f re im'. Raises on a garbled file."""
    freq, gain = [], []
    for n, line in enumerate(text.splitlines()):
        if not line.strip():
            continue
        cols = line.split()
        try:
            vals = [float(c) for c in cols]
        except ValueError:
            raise StabError(f"line {n + 1} of the loop-gain data is not numbers: {line[:60]}") from None
        if len(vals) != 3:
            raise StabError(f"line {n + 1} of the loop-gain data has {len(vals)} columns, not 3 (f re im)")
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise StabError(f"line {n + 1} of the loop-gain data is not finite")
        freq.append(vals[0])
        gain.append(complex(vals[1], vals[2]))
    if len(freq) < 4:
        raise StabError("fewer than 4 points of loop gain")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise StabError("frequencies of the loop-gain data do not rise")
    return freq, gain


def phase_margin(freq, gain):
    """(phase margin in deg, crossover frequency in Hz) of loop gain T(f).

    T must be positive real-ish and above 1 at the lowest frequency (negative feedback) and cross
    |T| = 1 downwards; the crossover is interpolated in log |T| against log f."""
    if len(freq) != len(gain) or len(freq) < 4:
        raise StabError("loop gain needs matching frequency and gain lists of 4 points or more")
    if abs(gain[0]) <= 1:
        raise StabError(f"|T| = {abs(gain[0]):.3g} at the lowest frequency: no loop gain to cross")
    phases, last = [], 0.0
    for g in gain:
        p = math.degrees(math.atan2(g.imag, g.real))
        while p - last > 180:
            p -= 360
        while p - last < -180:
            p += 360
        phases.append(p)
        last = p
    if abs(phases[0]) > 45:
        raise StabError(f"T has phase {phases[0]:.0f} deg at the lowest frequency: positive feedback or wrong sign")
    for i in range(1, len(freq)):
        a, b = abs(gain[i - 1]), abs(gain[i])
        if a > 1 >= b:
            x = math.log(a) / (math.log(a) - math.log(b))
            fc = math.exp(math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1])))
            ph = phases[i - 1] + x * (phases[i] - phases[i - 1])
            if ph > 0 or ph <= -360:
                raise StabError(f"T has phase {ph:.0f} deg at |T| = 1: a resonance or a second loop, no margin to read")
            return 180.0 + ph, fc
    raise StabError("|T| never falls to 1 within the sweep")


def worst(margins):
    """The smallest of the phase margins of one amplifier's operating points."""
    values = list(margins)
    if not values:
        raise StabError("no phase margin to pick from")
    return min(values)


ERRORS = ("error", "singular matrix", "timestep too small", "no convergence", "fatal")


def run_loop(name, header, netlist_text, cell, device, bench, extra, folder, sweep=".ac dec 40 1e3 1e11"):
    """Simulate one loop broken at device's gate in a copy of cell; return (pm_deg, fc_hz).

    bench: deck lines that instantiate the copy as xdut (subckt '<cell>_stab'); extra: lines added
    inside the copy (a DC servo). Runs ngspice in folder/name; raises StabError on any failure."""
    copy, driver = broken_copy(netlist_text, cell, device, f"{cell}_stab")
    if extra:
        copy = copy.replace(f".ends {cell}_stab", "\n".join(extra) + f"\n.ends {cell}_stab")
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    data = run / "loop.txt"
    if data.exists():
        data.unlink()
    deck = "\n".join([
        f"* stab {name}: {cell} broken at the gate of {device}",
        f".include {header}",
        netlist_text,
        copy,
        *bench,
        ".option method=gear reltol=1e-4",
        sweep,
        ".control",
        "run",
        f"let tl = -v(xdut.{driver.lower()}) / v(xdut.{GATE_SIDE.lower()})",
        f"wrdata {data} tl",
        ".endc",
        ".end",
    ]) + "\n"
    (run / "run.sp").write_text(deck)
    # the kit's OSDI models through the run's own .spiceinit, as gtmeas.ngspice gives every run
    spiceinit(run, Path.cwd())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if any(e in line.lower() for e in ERRORS) and "warning" not in line.lower()]
    if done.returncode != 0 or bad:
        raise StabError(f"ngspice failed in {name} (exit {done.returncode}): {' | '.join(bad[:3])}")
    if not data.exists():
        raise StabError(f"{name}: ngspice wrote no loop-gain data")
    freq, gain = parse_wrdata(data.read_text())
    return phase_margin(freq, gain)
