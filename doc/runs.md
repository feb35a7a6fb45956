# Design runs of the whole converter

Whole-core runs of the tdc bench (`signoff sim signoff/gigtick.toml tdc --corner CORNER`), on the
schematics, one run each, as recorded while designing. The figures are signoff's reading of the
bench's output. Each attempt names the state of the blocks it ran.

| attempt | corner | blocks | registers d1..d7 | err_m150_ps | err_p150_ps | offset_ps | power_mw |
|---|---|---|---|---|---|---|---|
| 1 | tt | first cuts: TG-mux delay line, class-A integrator OTA, first flash; cal run fed by an ideal 20 uA source | 2717 3004 3000 3012 3006 3001 3047 | -8.13 | +3.93 | 9.85 | 1.199 |
| 2 | tt | as 1, with the two-stage integrator OTA, the faster PFD and the reworked flash; cal run fed by gt_bias | 2711 3005 2994 3010 3002 3001 3041 | -7.1 (first frame; the run was stopped before the zero-skew frames were all in, so the offset is one frame's) | -4.3 (same) | -6.3 (one frame) | not read |
| 3 | tt | one starved pair per path (gt_dline), faster PFD and later CKC, hysteresis-free flash; KLU | 2367 2461 2460 2441 2459 2452 2463 | -4.09 | +3.95 | 0.31 | 1.111 |
| 4 | tt, slow_cold, fast_hot | stage 0 and separate falling-edge bias lines in gt_dline; gt_bias and gt_flash PD fixes; core decks started from zero with a supply ramp (whole `signoff run`, 22 min on 8 cores) | tt: 2627 2578 2567 2564 2589 2565 2584 | tt -1.56; worst over corners -2.41 (fast_hot) | tt +1.02; worst +1.79 (fast_hot) | tt 1.20; -18.1 .. +25.8 over corners | 1.149 |
| 5 | tt, slow_cold, fast_hot | as 4, with PD fixes: mirror footers in gt_pfdcp, no floating node in gt_dline and gt_flash (whole `signoff run`, 24 min) | tt: as 4 within a few counts | tt -1.16; worst -2.31 | tt -2.46; slow_cold +11.28 | tt 2.78; -18.3 .. +20.6 | 1.154 |
| 6 | tt, slow_cold, fast_hot | as 5 with Cint 150 fF (whole `signoff run`, 21 min); reverted | | tt -0.59; slow_cold -8.40 | tt +0.18; slow_cold +15.47 | tt 2.24 | 1.152 |
| 7 | tt, slow_cold, fast_hot | as 5; the tdc bench as one run a corner with CLK2 stepped 0 ps (4 frames), -150, +150 ps (a frame each), trapezoidal integration at reltol 1e-3 (a whole .ci/run on a fresh clone, 110 min on 8 cores); dropped | tt: 2623 2579 2567 2570 2586 2566 2580; slow_cold: 2906 2893 2887 2889 2897 2872 2892; fast_hot: 2145 2086 2083 2099 2091 2084 2114 | tt +2.91; slow_cold +0.04; fast_hot +2.65 | tt -8.76; slow_cold +7.70; fast_hot -8.18 | tt 2.80; slow_cold 21.81; fast_hot -18.28 | tt 1.157 |
| 8 | tt, slow_cold, fast_hot | as 5; the tdc bench's three runs with trapezoidal integration at reltol 1e-3, stopped after their last word (.ci/run on a fresh clone, 99 min on 8 cores) | tt: 2623 2579 2567 2570 2586 2566 2580 | tt -0.68; worst -3.97 (fast_hot) | tt -0.11; slow_cold +6.51 | tt 2.30; -18.29 .. +22.96 | 1.156 |
| 9 | tt, slow_cold, fast_hot | as 8, with the 18-unit starve mirror at 40 uA, the receivers' stretch from diode units and the drawn gt_osc (extracted), words 3 cycles after their frame (.ci/run on a fresh clone of ba39e6f, 59 min on 8 cores) | | tt -0.50; worst -3.11 (fast_hot) | tt +2.44; slow_cold +6.92 | tt 3.06; -17.64 .. +25.63 | 1.206 |

Attempt 3, read further: at -150 ps the loop's mean code is 1.875 (RAW 90), as the direct delays
predict (1.87); the reading -153.8 ps uses registers whose steps for cells 2..7 are about 1 %
larger than the direct steps of the same corner (sum of the oscillator-derived steps 652.4 ps,
of the direct steps 647.6 ps), which accounts for about -1.6 ps; the rest is the frame's residue
(at most one code step over 48 cycles, about 1.9 ps).
Direct code steps with CLK2 at 0, +150 and -150 ps (design runs of the direct part of the cal
deck) were equal within 0.1 ps (sums 323.78, 323.88, 323.85 ps), and a code toggling every cycle
gave the same step as a static one within 0.4 %: the delay line itself is linear in skew.

Attempt 8 is the state of this commit (README results). Attempt 6 lowered the loop gain against
a ring seen at slow_cold; it helped at tt, hurt at slow_cold and cost the integrator's phase
margin at fast_hot (59.75 deg), so it was reverted. The slow_cold errors come from the pump's
UP/DN mismatch at that corner (doc/failures.md).

Attempt 7 cut the bench's simulation from 2080 to 1417 ns a corner for a CI machine of 2 cores
(doc/failures.md, CI time-out). Its zero-skew frames agree with the three-run bench (offset at
tt 2.80 ps against 2.78), but every frame after a step read about 3 ps off for each code that
the loop's mean moved (-150 ps after 0: +2.9 ps; +150 ps after -150: -8.8 ps at tt, -8.2 at
fast_hot): the integrator's level follows the code, and the first frame after a step loses
that charge. The bench went back to three runs at fixed skews.

Attempt 8 is attempt 5's bench with the integration of the whole-core decks changed for time
(doc/failures.md, CI time-out). At tt the offset moved from 2.78 to 2.30 ps and the errors from
-1.16 / -2.46 to -0.68 / -0.11 ps; at slow_cold +150 ps from +11.28 to +6.51 ps, still over
the limit, with the zero-skew frames there spread over 18.9 .. 28.1 ps by the loop's ring.

## Settled start, tried and dropped

A tdc bench was tried that starts its three runs from the operating point, which converges for the whole
core at tt, slow_cold and fast_hot with KLU (design runs of benches/tdc_core.sp, 30 ns each), with
a logic build whose wake hold is 4 cycles; the first frame's samples start at 86 ns and its word
leaves at 286 ns (design run at tt, -150 ps, nominal d_k), so the skew runs stop at 308 ns and
the zero-skew run, with 2 frames, at 500 ns (from 458 and 1034 ns). The same design runs cost
465 s of CPU at tt and 380 s at slow_cold for 308 ns, and read a code spread of 2 (tt) and 3
(slow_cold) in their one frame, against the 1 of a settled loop (design review R1, still open).

The whole bench in that form (signoff sim, schematic) read at tt -150 ps +1.83, +150 ps +4.59
(limit 4), offset 1.82 ps, power 1.158 mW, code spreads 2 to 4; at slow_cold +0.66, +3.88,
offset 21.24 ps, spreads 3 to 4. The tt row was met with the present bench, so the settled
start was not kept (doc/failures.md).

## The new starve mirror with the extracted gt_osc

The tdc bench (signoff sim, one run per corner) on the merge of the starve mirror, receivers'
stretch and cal bench loads of gt_dline with the drawn gt_osc (extracted, capacitance only):

| corner | err_m150_ps | err_p150_ps | offset_ps | code spans (-150, 0, +150) | power_mw |
|---|---|---|---|---|---|
| tt | -0.50 | +2.44 | 3.06 | 2, 3, 2 | 1.206 |
| slow_cold | +0.36 | +6.92 | 25.63 | 4, 3, 4 | 0.880 |

fast_hot was not run in these design runs; attempt 9 above is the whole CI run of the same state. The power at tt rose from 1.156 mW by the 20 uA more of IB_DL.

The cal deck's 10 ps step cap was compared on the same merge (signoff sim, nominal, CPU time
of the whole command): with the cap, 459 s at tt and 384 s at slow_cold; with a 100 ps print
step, 515 s and 410 s. The delay sums agreed within 0.4 ps, but single shares moved by up to
1.6 points (share5 at tt +1.57 % to -0.66 %, share3 at slow_cold +0.83 % to +1.58 %), so the
cap stays. The same comparison shows that the share figures are near the accuracy to which
the runs resolve the period differences.

## Decision timing (design review R1)

These are design runs on the schematics with tools/gtsim, one run per corner, of
benches/blocks/pfdcp_decide.sp and of benches/blocks/dline_direct.sp (the line's latency,
CLK1 to A7, at code 0 and code 7).

| figure | fast_hot | tt | slow_cold |
|---|---|---|---|
| CLK1 to A7 at code 0 / code 7, ns | 0.70 / 1.02 | 1.00 / 1.35 | 1.60 / 1.95 |
| CKC after the later edge, ns | 0.37 | 0.46 | 0.62 |
| Q4 after the later edge, ns | 0.62 | 0.87 | 1.32 |
| free VINT within 0.1 LSB after the later edge (steps of up to 200 ps), ns | 1.08 | 1.37 | 1.70 |
| VINT at CKC off its settled value, worst, LSB | 1.44 | 1.27 | 1.07 |

The flash therefore decides on the VINT of the cycle before, plus part of the new step. The
decision must wait about 1.1 ns (fast_hot) to 1.7 ns (slow_cold) after the later edge. The
select of stage k must then be settled before the next rising edge reaches stage k, about
4 ns plus the stage's own latency after CLK1. At slow_cold a settled decision leaves Q about
2.4 ns after the later edge, which comes up to 1.95 ns after CLK1 at code 7: Q settles near
4.4 ns, after the next edge has entered stage 1 but before it reaches the later stages. A
decision inside the cycle fits at tt and fast_hot; at slow_cold it needs about 0.4 ns more
from the line, the integrator or the flash, or the one cycle of delay compensated.

Two changes were tried at block level and not kept:

- A double-tail comparator in place of the StrongARM (a dev netlist of gt_flash, design runs
  of comparator 4 at slow_cold): the second stage's outputs stalled near mid-rail for about
  400 ps, as the StrongARM's do, and Q (50 %) came 0.84 to 1.06 ns after CKC against 0.76 to 0.90 ns.
  At ss, -40 C and 1.08 V the latch devices of both types are near threshold at mid-rail.
- A current-starved CKC delay (the first delay inverter of gt_pfdcp's CKC chain pulled down
  through a copy of the pump's bias; a dev netlist, three corners): CKC came 0.72 ns (tt),
  1.27 ns (slow_cold) and 0.49 ns (fast_hot) after the later edge, and VINT at CKC was off its
  settled value by 0.24, 0.31 and 0.41 LSB. Its delay still follows the gates, so fast_hot
  decides too early. Fed straight from IB_CP, the same chain moved the pump's bias node by
  60 mV on each CKC edge and swallowed CKC pulses when its delay approached the 1.1 ns low
  phase of A7 and B7.

## Pump gain (design review R3)

Runs of the gain bench (benches/blocks/pfdcp_gain.sp). The first row is `signoff sim
signoff/gigtick.toml pumpgain --corner CORNER --samples 0` on the schematic of 8e754e2; the
attempts ran the same deck, as signoff writes it, with a dev netlist of gt_pfdcp in place of the
schematic's (the unchanged netlist gave the signoff figures exactly). The attempts are described
in doc/failures.md, and none is in the schematic. Mismatch is in % at the mid, high and low
level; zero is the zero-skew charge in ps.

| state | corner | UP / DN gain, mid (mV/ps) | mismatch mid, high, low | zero | gt_pfdcp power (uW) |
|---|---|---|---|---|---|
| 8e754e2 | tt | 0.3395 / 0.3287 | +3.25, +11.81, -2.23 | +2.25 | 310 |
| 8e754e2 | slow_cold | 0.2832 / 0.2744 | +3.18, -34.70, -34.47 | +22.7 | 217 |
| 8e754e2 | fast_hot | 0.4553 / 0.4201 | +8.02, +16.91, +7.58 | -17.6 | 444 |
| A: follower on VG, 40 uA | tt | 0.3676 / 0.3504 | +4.80, +3.67, +4.54 | +10.3 | 352 |
| A | slow_cold | 0.2993 / 0.2809 | +6.33, -35.45, -49.63 | +27.3 | 238 |
| A | fast_hot | 0.4750 / 0.4651 | +2.10, +3.11, +2.42 | -9.9 | 521 |
| B: follower on VREF, 40 uA | tt | 0.3513 / 0.3399 | +3.30, +6.26, +3.55 | +7.4 | 350 |
| B | slow_cold | 0.2907 / 0.2798 | +3.81, -70.79, -65.09 | +25.2 | 239 |
| C: A with an ideal-biased PMOS cascode | tt | 0.3952 / 0.3750 | +5.26, +5.35, +5.03 | +3.2 | 349 |
| D: A, wide source, biased cascode, 6u switches | tt | 0.3888 / 0.3568 | +8.59, +8.81, +8.20 | +3.3 | 363 |
| D | slow_cold | 0.3038 / 0.2741 | +10.27, -22.73, -54.01 | +32.6 | 243 |
| E: D, cascode bulk on source, weaker diode | tt | 0.3888 / 0.3642 | +6.55, +6.66, +6.46 | -1.8 | 360 |
| E | slow_cold | 0.3062 / 0.2793 | +9.20, -19.09, -24.06 | +27.3 | 247 |
| G: D, cascodes after the switches | slow_cold | 0.3144 / 0.2441 | +25.17, +25.50, +111.84 | -43.8 | 220 |

F (PMOS switches in saturation from a low driver rail) and G at tt gave no fit, because a level
had a negative gain. Charge put on VG within a step's own cycle, from the switch currents at tt
and mid level: UP 35.2 and DN 33.1 uA equivalent on 8e754e2 (+6.1 %), and 41.7 uA from the sink
against 33.5 uA from the source on the steps of their own direction.
