#!/usr/bin/env python3
"""stab: loop gain and phase margin of each feedback amplifier, by loop-breaking .ac (signoff command bench).

Loops: the integrator OTA in gt_pfdcp, broken at the gate of XMOTA_INN (the virtual-ground input),
at VINT = VREF - 4.5 LSB, VREF and VREF + 4.5 LSB (LSB = VDDA/30), held there at DC by a 1e9 H
inductor from VINT - k LSB to VG that is inert above 1 kHz; and the V/R converter in gt_bias, broken at the gate
of XMVR_P. Prints pm_deg once per amplifier (its worst operating point) and named extras.

Environment (set by signoff): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD.
STAB_LOOPS=int,vr (default) picks the loops. Exits non-zero when a simulation or a measurement fails.
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gtmeas.stab import StabError, run_loop, subckts, worst  # noqa: E402



def int_bench(vdd, have_flash):
    """Deck lines for the integrator loop (CALS = 1: PFD held in reset, CKC off); servo_lines sets VINT."""
    lines = [
        f"vdda vdda 0 {vdd}",
        "vpd pd 0 0", "vcals cals 0 {vdd}".replace("{vdd}", str(vdd)), "vrst intrst 0 0", "va7 a7 0 0", "vb7 b7 0 0",
        f"icp vdda ibcp {10e-6 * vdd / 1.2}",
        f"iota vdda ibota {10e-6 * vdd / 1.2}",
        "xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp_stab",
    ]
    if have_flash:
        lines.append("xfl vdda 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash")
    else:
        # equivalent of the flash: VREF from a 10 kohm source, VINT loaded by the seven inputs
        lines += [f"vref_s vref_s 0 {0.6 * vdd}", "rref vref_s vref 10k",
                  "xcl vint 0 cap_cmim w=5u l=5u m=1"]
    return lines


def servo_lines(k_lsb, vdd):
    """Inside the copied subckt: holds VINT at VREF + k LSB at DC only.

    A 1e9 H inductor ties VG to VINT - k LSB at DC, so at DC the OTA is a follower with an offset
    (VG = VINT - k LSB, OTA forces VG = VREF: VINT = VREF + k LSB), a unique operating point with
    no railed solution. At 1 kHz the inductor is 6e12 ohm against Cint's 1.6e9 ohm: above the
    sweep's start it carries no AC, and the loop measured is the integrator's alone."""
    off = k_lsb * vdd / 30.0
    return [
        "ESTAB_F stab_f1 VSSA VINT VSSA 1",
        f"VSTAB_T stab_f1 stab_f DC {off:.6g}",
        "LSTAB stab_f VG 1e9",
    ]


def vr_bench(vdd):
    """Deck lines for the V/R loop: gt_bias with each output into a receiver-sized NMOS diode."""
    lines = [f"vdda vdda 0 {vdd}", "vpd pd 0 0",
             "xdut vdda 0 pd ibdl ibcp ibota gt_bias_stab"]
    for n in ("ibdl", "ibcp", "ibota"):
        lines.append(f"xd_{n} {n} {n} 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1")
    return lines


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"stab: {missing} is not set", file=sys.stderr)
        return 2
    loops = os.environ.get("STAB_LOOPS", "int,vr").split(",")
    try:
        netlist_text = netlist_path.read_text()
        cells = subckts(netlist_text)
        have_flash = "gt_flash" in cells
        if "int" in loops:
            margins = []
            for tag, k in (("lo", -4.5), ("mid", 0.0), ("hi", 4.5)):
                pm, fc = run_loop(f"int_{tag}", header, netlist_text, "gt_pfdcp", "XMOTA_INN",
                                  int_bench(vdd, have_flash), servo_lines(k, vdd), folder)
                print(f"pm_int_{tag}_deg = {pm:.2f}")
                print(f"fc_int_{tag}_mhz = {fc / 1e6:.1f}")
                margins.append(pm)
            print(f"pm_deg = {worst(margins):.2f}")
        if "vr" in loops:
            pm, fc = run_loop("vr", header, netlist_text, "gt_bias", "XMVR_P", vr_bench(vdd), [], folder)
            print(f"pm_vr_deg = {pm:.2f}")
            print(f"fc_vr_mhz = {fc / 1e6:.1f}")
            print(f"pm_deg = {pm:.2f}")
    except (StabError, OSError, subprocess.TimeoutExpired) as err:
        print(f"stab: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
