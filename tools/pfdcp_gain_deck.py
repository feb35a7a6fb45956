#!/usr/bin/env python3
"""Writes benches/blocks/pfdcp_gain.sp, the pump gain bench, from its step plan.

The integrator is re-centred before every skew step: INT_RST rises 0.45 ns after one A7 edge
and falls 0.45 ns after the next, inside a both-high window, so the PFD releases paired. One
zero-skew cycle follows, then for the high and low levels a walk of two 200 ps steps and a
zero-skew cycle, then the step and three zero-skew cycles. The zero-skew charge therefore moves
VINT for at most eight cycles before a step is read, and each level is the one it names at
every corner.

Usage: python3 tools/pfdcp_gain_deck.py > benches/blocks/pfdcp_gain.sp
"""

PERIOD = 4.0          # ns, one A7 cycle
FIRST = 1.0           # ns, the first A7 rise
EDGE = 0.08           # ns
HIGH = 3.0            # ns from rise to the start of the fall
START_CYCLES = 21     # cycles 0..20 in INT_RST while the bias starts; release in cycle 20
SETTLE = 6            # zero-skew cycles after the first release (the zero step's baseline)
STEPS = [30, -30, 60, -60, 90, -90]               # ps, inside the loop's residues (+-1 code step)
LEVELS = [(1, "mid", []), (2, "high", [200, 200, 0]), (3, "low", [-200, -200, 0])]
TAIL = 3              # zero-skew cycles after a step
RELEASE = 0.45        # ns after the A7 edge: INT_RST edges inside the both-high window


def plan():
    """[(skew ps, tag)] a cycle, and the cycles whose INT_RST pulse starts there."""
    cycles = [(0, 0)] * (START_CYCLES + SETTLE)
    resets = []
    for tag, _name, walk in LEVELS:
        for step in STEPS:
            resets.append(len(cycles))
            cycles += [(0, 0), (0, 0), (0, 0)] + [(s, 0) for s in walk]
            cycles += [(step, tag)] + [(0, tag)] * TAIL
    return cycles, resets


def t0(n):
    return FIRST + PERIOD * n


def deck():
    cycles, resets = plan()
    stop = t0(len(cycles) - 1) + PERIOD

    b = ["vb b_s 0 pwl(0 0"]
    for n, (s, _tag) in enumerate(cycles):
        r = t0(n) + s / 1000
        b.append(f"+ {r:.2f}n 0 {r + EDGE:.2f}n {{vdd}} {r + HIGH:.2f}n {{vdd}} {r + HIGH + EDGE:.2f}n 0")
    b[-1] += ")"

    first_release = t0(START_CYCLES - 1) + RELEASE
    rst = [f"vrst rst_s 0 pwl(0 {{vdd}} {first_release:.2f}n {{vdd}} {first_release + EDGE:.2f}n 0"]
    for n in resets:
        up, down = t0(n) + RELEASE, t0(n + 1) + RELEASE
        rst.append(f"+ {up:.2f}n 0 {up + EDGE:.2f}n {{vdd}} {down:.2f}n {{vdd}} {down + EDGE:.2f}n 0")
    rst[-1] += ")"

    tag = ["vtag tag 0 pwl(0 0"]
    last = 0
    for n, (_s, k) in enumerate(cycles):
        if k != last:
            tag.append(f"+ {t0(n) - 0.5:.2f}n {last} {t0(n) - 0.49:.2f}n {k}")
            last = k
    tag[-1] += ")"

    return f"""* gt_pfdcp pump gain bench
* Written by tools/pfdcp_gain_deck.py; edit that script, not this file.
vdda vdda 0 {{vdd}}
vddf vddf 0 {{vdd}}
vddb vddb 0 {{vdd}}
vpd pd 0 0
vcals cals 0 0
{chr(10).join(rst)}
rrst rst_s intrst 200

* bias on its own supply, IB_DL into the delay line's diode
xbias vddb 0 pd ibdl ibcp ibota gt_bias
xdio ibdl ibdl 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xcdio ibdl 0 cap_cmim w=8u l=8u m=1
xw_ibdl ibdl 0 cparasitic c=6f
xw_ibcp ibcp 0 cparasitic c=6f
xw_ibota ibota 0 cparasitic c=6f

* A7 every 4 ns; B7 stepped by s = t(B7) - t(A7) for one cycle at a time
va a_s 0 pulse(0 {{vdd}} {FIRST:g}n {EDGE * 1000:g}p {EDGE * 1000:g}p {HIGH - EDGE:g}n {PERIOD:g}n)
{chr(10).join(b)}
ra a_s a7 200
rb b_s b7 200
xw_a7 a7 0 cparasitic c=8f
xw_b7 b7 0 cparasitic c=8f

* level of each cycle for the fit: 0 unused (reset, settle, walk), 1 mid, 2 high, 3 low
{chr(10).join(tag)}

xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp
xw_vint vint 0 cparasitic c=10f
xw_vref vref 0 cparasitic c=10f
xw_ckc ckc 0 cparasitic c=12f
xfl vddf 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
xl1 q1 vddf 0 qload
xl2 q2 vddf 0 qload
xl3 q3 vddf 0 qload
xl4 q4 vddf 0 qload
xl5 q5 vddf 0 qload
xl6 q6 vddf 0 qload
xl7 q7 vddf 0 qload

* KLU read the same figures as the default solver at tt for 6 % less CPU.
.option method=gear reltol=1e-4 klu
.save v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) v(vref) v(xdut.vg) i(vdda)
.option norefvalue
.tran 10p {stop:g}n
.control
run
set wr_vecnames
set wr_singlescale
* voltage across Cint: the pump's charge, free of the reference's slow moves
let vcint = v(vint) - v(xdut.vg)
wrdata pfdcp_gain.txt v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) vcint
meas tran iavg avg i(vdda) from={t0(START_CYCLES + SETTLE):g}n to={stop:g}n
let pfdcp_power_uw = -iavg * v(vdda)[0] * 1e6
echo "pfdcp_power_uw = $&pfdcp_power_uw"
.endc
.end
"""


if __name__ == "__main__":
    print(deck(), end="")
