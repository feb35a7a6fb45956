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
start was not kept (doc/failures.md). With R1 fixed it is now used (the last section).

## The new starve mirror with the extracted gt_osc

The tdc bench (signoff sim, one run per corner) on the merge of the starve mirror, receivers'
stretch and cal bench loads of gt_dline with the drawn gt_osc (extracted, capacitance only):

| corner | err_m150_ps | err_p150_ps | offset_ps | code spans (-150, 0, +150) | power_mw |
|---|---|---|---|---|---|
| tt | -0.50 | +2.44 | 3.06 | 2, 3, 2 | 1.206 |
| slow_cold | +0.36 | +6.92 | 25.63 | 4, 3, 4 | 0.880 |

fast_hot was not run in these design runs; attempt 9 above is the whole CI run of the same state. The power at tt rose from 1.156 mW by the 20 uA more of IB_DL.

The old cal deck (one 420 ns transient through all 24 settings) was run with and without its
10 ps step cap on the same merge (signoff sim, nominal, CPU time of the whole command): with
the cap, 459 s at tt and 384 s at slow_cold; with a 100 ps print step, 515 s and 410 s. The
delay sums agreed within 0.4 ps, but the step cap alone moved share5 at tt by 2.2 points
(+1.57 % to -0.66 %) and share3 at slow_cold by 0.75 point (+0.83 % to +1.58 %), so those runs
did not resolve the shares. The deck was rebuilt (below, design review S2).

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

## Decision at the start of the cycle, with the extra cycle compensated (design review R1)

The flash now decides on CK1 (the CLK1 receiver's output), on the VINT that the last cycle
left, and each applied select drives Cint/30 into the virtual ground, so the decision is the
first-order loop's own one cycle early (doc/failures.md). Design runs of
benches/blocks/pfdcp_decide.sp with tools/gtsim, one per corner, schematic. A7 comes 2.15 ns
after CLK1 at every corner, the line's latest at slow_cold, and each cycle moves VINT by up to
3 LSB (a 200 ps skew with a code step the same way).

| figure | fast_hot | tt | slow_cold |
|---|---|---|---|
| VINT at the decision off its settled value, worst, LSB | 0.028 | 0.013 | 0.064 |
| free VINT within 0.1 LSB after the later edge, ns | 1.38 | 1.78 | 2.16 |
| margin from that to CKC, least, ns | 0.79 | 0.48 | 0.19 |
| CKC after CK1, ns | 0.27 | 0.32 | 0.43 |
| Q4 after CK1, latest, ns | 0.51 | 0.73 | 1.08 |

Q settles by 1.1 ns after CK1 at slow_cold, well inside the select latches' window, which
opens with the later of A7 and B7 and closes when the receivers fall about 3 ns after their
clock. A first run of the same deck with code steps of three in one cycle (5 LSB) read
0.17 LSB at slow_cold: steps that large happen only on the way from INT_RST to the loop's
levels. These runs had the injection drivers at L = 0.5 um; they are now 1 um, so that the
step reaches VG after the PFD reset.

## Crossings

Each block's shortest bench was run once at the five corner crossings with `make crossings`
(mk/crossings.mk), on the schematics of the cells of 83db95f, without mismatch. tools/gtsim sets
the crossings: ss_hot (ss, 1.08 V, 85 C), ff_cold_lowv (ff, 1.08 V, -40 C), ff_hot_lowv (ff,
1.08 V, 85 C), tt_passlow (tt MOS, 1.2 V, 27 C, rppd and MIM at wcs) and tt_passhigh (the same
at bcs). The tt column comes from the same decks run with `tools/gtsim tt` on the same state, as
a reference. slow_cold and fast_hot were not run here. build/crossings/results.txt holds every
figure that the decks print. The table below keeps the judged ones and a few others.

| block | bench | chosen because | CPU at tt |
|---|---|---|---|
| gt_bias | benches/bias.sp | the start-up bench, with the delay line as the load | 171 s |
| gt_dline | benches/blocks/dline_direct.sp | direct delays of every code | 60 s |
| gt_osc | benches/blocks/osc_loop.sp | loop through the line, Pa(0), Pa(7) and OSC_DIV | 74 s |
| gt_flash | benches/blocks/flash_dec.sp | decisions at +-1 mV, decision time, ladder and power | 420 s |
| gt_pfdcp | benches/blocks/pfdcp_settle.sp | the pump and integrator moving VINT both ways, fed by gt_bias | 153 s |

flash_offset.sp (285 s) is shorter, but its one budget, sigma of the offset, needs mismatch
samples, which a nominal run cannot judge. pfdcp_timing.sp (91 s) is shorter, but it leaves out
the integrator, where a low supply takes the headroom.

The budgets are the blocks' own. own_power_uw is the line's power less the 40 uA x VDDA / 1.2
that the deck's ideal IB_DL source draws, because that current is gt_bias's in the core. VINT at
the CKC edge must be within 0.1 LSB (4 mV at 1.2 V, 3.6 mV at 1.08 V) of its value 1.2 ns later.
div_ratio is pdiv_ps / pa0_ps, held to 16 +- 0.2 as in the gt_osc row.

| block | figure | budget | tt | ss_hot | ff_cold_lowv | ff_hot_lowv | tt_passlow | tt_passhigh |
|---|---|---|---|---|---|---|---|---|
| gt_bias | start_ns | <= 100 | 67.0 | **113.0** | 39.0 | 96.0 | 88.7 | 24.5 |
| gt_bias | vr_start_ns | <= 100 | 39.7 | 65.8 | 36.9 | 36.7 | 41.5 | 37.9 |
| gt_bias | lines_ns | | 62.3 | 91.3 | 57.1 | 55.1 | 67.5 | 57.3 |
| gt_bias | ib_dl_ua | | 41.67 | 33.16 | 41.79 | 41.66 | 37.96 | 46.18 |
| gt_dline | sum_ps | 260..420 | 351.4 | 363.8 | 355.9 | 349.8 | 366.7 | 336.4 |
| gt_dline | min_step_ps | > 0 | 99.9 | 103.3 | 101.2 | 99.5 | 104.2 | 95.6 |
| gt_dline | own_power_uw | <= 300 | 285.9 | 234.0 | 227.9 | 230.6 | 294.8 | 277.2 |
| gt_dline | latency_b7_code0_ps | | 1346 | 1973 | 1329 | 1327 | 1387 | 1306 |
| gt_osc | pa0_ps | | 1237 | 2007 | 1221 | 1226 | 1263 | 1212 |
| gt_osc | pa7_minus_pa0_ps | > 0 | 359.2 | 367.2 | 363.8 | 356.0 | 374.8 | 343.4 |
| gt_osc | div_ratio | 15.8..16.2 | 15.98 | **15.43** | 15.97 | 15.99 | 15.98 | 15.98 |
| gt_flash | ok_total_of_56 | = 56 | 56 | 56 | 56 | 56 | 56 | 56 |
| gt_flash | t1_worst_ps | <= 250 | **490.7** | **820.6** | **520.5** | **503.0** | **486.7** | **495.3** |
| gt_flash | flash_power_uw | <= 350 | 346.3 | 242.8 | 297.7 | 307.0 | 329.8 | **365.8** |
| gt_flash | i_ladder_ua | <= 40 | 29.18 | 23.74 | 29.18 | 28.71 | 26.68 | 32.20 |
| gt_flash | lsb_mv | | 39.53 | 35.49 | 35.58 | 35.47 | 39.57 | 39.48 |
| gt_pfdcp | vint_err_ckc_mv | <= 0.1 LSB | **32.09** | **13.81** | **29.63** | **25.19** | **31.11** | **32.73** |
| gt_pfdcp | dvint_up_mv | > 0 | 35.24 | 34.33 | 41.08 | 36.40 | 28.28 | 44.74 |
| gt_pfdcp | dvint_dn_mv | < 0 | -32.86 | -23.05 | -35.86 | -35.94 | -28.00 | -39.40 |
| gt_pfdcp | pfdcp_power_uw | <= 350 | **404.5** | 322.3 | 345.8 | **398.6** | **383.1** | **431.6** |
| gt_pfdcp | ckc_delay_ps | | 402.6 | 605.8 | 409.9 | 440.9 | 402.6 | 402.6 |
| gt_pfdcp | vg_min_mv / vg_max_mv | | -79 / +51 | -65 / +39 | -81 / +52 | -77 / +50 | -72 / +46 | -88 / +57 |

Figures in bold fail their budget. Every block works at every crossing: the bias starts, the
line's steps rise with the code, the oscillator runs in both settings, every comparator decides
right at +-1 mV, and the pump moves VINT up and down. 16 lines fail, every one on a budget and
none on a run that did not finish:

- The flash's decision time, 0.49 to 0.82 ns (worst at ss_hot), and VINT at CKC, 14 to 33 mV
  from settled, fail at every crossing as at tt. Both are design review R1 and the open
  decision_settled item.
- gt_pfdcp takes 383 to 432 uW at tt_passlow, tt_passhigh and ff_hot_lowv against 350, as it
  takes 404 uW at tt (block_budgets). Its power follows IB_CP, which is proportional to 1/R, so
  it is highest with low-resistance rppd.
- gt_bias starts in 113 ns at ss_hot, against 100 ns for the block and 200 ns for the bias_start
  row, which is judged only at tt, slow_cold and fast_hot. The V/R output is within 2 % at
  66 ns; the late one is the beta multiplier's IB_OTA. Heat and high-resistance rppd slow it:
  96 ns at ff_hot_lowv and 89 ns at tt_passlow, against 39 ns at ff_cold_lowv.
- gt_flash takes 366 uW at tt_passhigh against 350 (346 at tt). The ladder draws 3 uA more
  there, which is about 4 uW. The rest was not traced.
- div_ratio at ss_hot is the deck's window, not the prescaler. Pa(0) is 2.0 ns there, so the
  first OSC_EN window (26 ns) ends before the 16th lap, and pdiv_ps spans the gap between the
  windows. In the run's waveform OSC_DIV falls 8 laps after its first rise and again 8 laps
  after its second, as a divide-by-16 must. osc_loop.sp needs a longer first window to print
  the figure at ss_hot.

Two readings are not judged here but stand out. At ss_hot the pump's UP step is 34.3 mV a cycle
and its DN step 23.1 mV, a ratio of 1.49 against 1.07 at tt, so the UP/DN mismatch of design
review R3 grows at that crossing (the steps are taken over different VINT ranges, so this is not
the pump_match figure). DUMP sits 7.9 mV below VREF there.

dline_direct.sp and osc_loop.sp feed IB_DL from an ideal source of 40 uA x VDDA / 1.2, so at the
crossings they show the capacitor half of tau proportional to R C and not the resistor half.
Scaled by the ratio of that source to the bias bench's IB_DL at the same crossing, as an estimate
with tau inversely proportional to the current, the sum would be about 395 ps (ss_hot), 307
(ff_cold_lowv), 302 (ff_hot_lowv), 386 (tt_passlow) and 291 ps (tt_passhigh), all inside
260..420 ps. The cal bench, where gt_bias feeds the line, was not run at the crossings. gt_osc
ran on its schematic, not extracted.

`make crossings` took 1982 s wall and 65.6 CPU-minutes (3934 s user) for the 25 runs, two at a
time, on an 8-core machine shared with other runs. The bias and flash runs at ss_hot finished
their simulation in that pass, but tools/gtsim was edited while they ran and stopped with a
shell error after it. They were repeated alone (367 s wall, 531 s CPU), and their figures are
those of the repeat, equal to the first pass's log.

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

## Whole core with the compensated loop

The tdc bench (signoff sim, one run per corner, schematic, gt_osc extracted) on the state with
the compensated decision and the select-latch enable from inverted copies:

| corner | err_m150_ps | err_p150_ps | offset_ps | code spans (-150, 0, +150) | power_mw |
|---|---|---|---|---|---|
| tt | -3.64 | +1.28 | 2.37 | 1, 1, 1 | |
| slow_cold | -0.95 | +5.48 | 20.00 | 1, 1, 1 | 0.904 |

The first run with the select latches, whose enable was a NAND4 on the path nodes, read
-5.65 and +9.76 ps at tt with code spans of 1 (doc/failures.md). Fewer zero-skew frames were
considered: at slow_cold all four zero-skew frames gave the same word (50334), but at tt the
third read 864 against 5960 in the first two (one count of RAW, 2 ps), so 2 frames would have
moved the tt offset by about 0.7 ps, and the bench keeps 4. Each run now stops 8 ns after the
last word it needs: the zero-skew run at 986 ns instead of 1034 ns, the skew runs at 410 ns
instead of 458 ns; the words read are the same.
At tt the loop itself balances at a mean Delta of -149.40 ps (-150 ps), +2.78 ps (0 ps) and
+150.77 ps (+150 ps) on the direct steps of the same corner, so about 2.2 ps of the -3.64 ps
comes from the zero-skew frame balancing 2.2 ps higher than the skewed ones, and about 1.5 ps
from the registers against the direct steps (shares).

## Settled start, 200 ohm drives and tolerances of the whole-core runs (design review S6, R4)

The whole-core runs now start from the core's operating point, which KLU found after dynamic
gmin stepping in every run here (tt, slow_cold and fast_hot with PD low, slow_cold in PD), and
the logic drives INT_RST, CALS, CSEL1..CSEL7, CPATH and OSC_EN into the core through 200 ohm
with 80 ps edges. The tdc runs use the logic build with a 4-cycle wake hold, because at the
operating point the bias has already started, and the product's 30 cycles only wait for it.
Their first frame then starts at 98 ns and its word leaves at 298 ns, so the skew runs stop at
306 ns and the zero-skew run at 882 ns (410 and 986 ns before). Four cycles are kept rather than
none because the operating point can leave the flash's SR latches at mid-rail (D1..D7 at 0.57 V
at slow_cold, set at tt), and the first CKC edges under INT_RST set them before the loop runs. A
shorter hold would save at most 16 ns a run. The wake runs start from the operating point in PD
and keep the product's hold (WAKE_HOLD 30), PD release at 20 ns and 340 ns.

The runs below are design runs on the schematics with gt_osc extracted. A design script under
build/ replaced the cal step of benches/tdc.py and benches/wake.py with the registers and
Delta(D) of one cal run per corner and left the rest of each bench as committed. The registers
are those that the cal deck gives at each corner, the same as the bench computes (tt: 2595 2521
2543 2548 2588 2510 2543; slow_cold: 2789 2785 2818 2767 2801 2813 2767; fast_hot: 2202 2075
2110 2104 2098 2085 2142). CPU is each ngspice process's user and system time, one thread a run,
on an 8-core machine shared with other runs (a load of 4 to 8), so it may read somewhat higher
than on an idle machine.

The 'before' rows are the present bench (cold start with a 2 ns VDDA ramp, 50 ps drives without
resistance, WAKE_HOLD 30). For tt they are the CI run of e32df43 (README). For slow_cold a
fresh `signoff sim signoff/gigtick.toml tdc --corner slow_cold` of f502e30 was run in this
step, because the README gives only the worst of each row, and it read the CI figures exactly.

| state | corner | err_m150_ps | err_p150_ps | offset_ps | code spans (-150, 0, +150) | power_mw |
|---|---|---|---|---|---|---|
| before | tt | -3.14 | +1.79 | 1.86 | 1, 1, 1 | 1.237 |
| before | slow_cold | -0.95 | +5.48 | 20.00 | 1, 1, 1 | 0.903 |
| settled start, reltol 1e-3 | tt | -3.14 | +1.79 | 1.86 | 1, 1, 1 | 1.238 |
| settled start, reltol 1e-3 | slow_cold | -3.19 | +3.25 | 20.00 | 1, 1, 1 | 0.904 |

At tt every word is that of the cold start (-150 ps: RAW 93; zero skew: 5960, 5960, 864 and
5960; +150 ps: RAW 243). At slow_cold the four zero-skew words are unchanged (50334 each), and
each skew frame reads one RAW count lower (108 against 109 at -150 ps, 246 against 247 at
+150 ps), 2.24 ps in each reading. The loop enters its one frame in another state when the
bias is already up, and one count is the resolution of a one-frame reading (design review S4).
Every row stays met.

Tolerances were then compared on the settled start, each against the run at reltol 1e-3,
trtol 7 (the default) and a 100 ps .tran step. A setting passes when the rows at tt and
slow_cold move by less than 0.3 ps and the code spans are unchanged. One RAW count in a frame
is about 2 ps, so in practice the frames' words must stay. The time points of each run (the
rows of its core.txt) measure its work apart from the machine's load. The CPU of the same work
varied by up to about 20 % from run to run here, because other runs shared the machine.

| setting | tt words | slow_cold words | tt: time points, CPU s (-150, 0, +150) | slow_cold: time points, CPU s (-150, 0, +150) |
|---|---|---|---|---|
| reltol 1e-3 | reference | reference | 19770, 51429, 19870; 616.9, 1550.0, 612.2 | 16240, 43738, 16580; 429.8, 1175.5, 437.6 |
| reltol 3e-3, trtol 20 | all unchanged | -150 ps RAW 110, +150 ps RAW 256 | 12441, 31572, 12528; 335.5, 902.6, 345.6 | 10447, stopped, 10616; 296.1, stopped, 296.9 |
| reltol 1e-2, trtol 20 | RAW 81 and 252 | not run | 6417, not run, 6401; 178.6, not run, 169.6 | not run |
| reltol 3e-3 | not run | +150 ps RAW 256 | not run | +150 ps 10616; 274.0 |
| reltol 2e-3 | not run | +150 ps RAW 251 | not run | +150 ps 12818; 310.8 |
| reltol 3e-4 | not run | +150 ps unchanged | not run | +150 ps 25615; 601.8 |
| trtol 20 | not run | all unchanged, power the same to 6 digits | not run | 16240, 43738, 16580; 375.1, 1046.5, 413.2 |
| trtol 20, .tran step 1 ns | rows unchanged, zero-skew frames 2 and 3 swapped | rows unchanged, zero-skew frames 3 and 4 read 44800 and 55868 (mean 50334) | 19773, 51415, 19825; 458.3, 1272.9, 468.4 | 16221, 43689, 16565; 401.5, 1070.2, 385.5 |

reltol 3e-3 kept every tt word and took 39 % fewer time points, but at slow_cold it moved the
+150 ps frame by 10 counts (about +22 ps) and the -150 ps frame by 2, and reltol 2e-3 moved the
+150 ps frame by 5. reltol 3e-4 gave the word of reltol 1e-3, so the slow_cold frames are
converged at 1e-3 and no looser reltol keeps them (doc/failures.md). trtol 20 gave exactly the
time points of trtol 7, and the 1 ns step changed them by under 0.2 % in the tdc runs (3.5 %
fewer in the wake runs), so the step size while converting is set neither by the truncation
error that trtol scales nor by the step cap. The CPU that those two settings seemed to save in
the tdc runs (up to 21 %) is the machine's load. The deck keeps reltol 1e-3, trtol 7 and the 100
ps step.

With the deck as committed, the tdc runs at the three corners read:

| corner | err_m150_ps | err_p150_ps | offset_ps | code spans | power_mw | time points (-150, 0, +150) | CPU, s (-150, 0, +150) | CPU-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | -3.14 | +1.79 | 1.86 | 1, 1, 1 | 1.238 | 19770, 51429, 19870 | 616.9, 1550.0, 612.2 | 46.3 |
| slow_cold | -3.19 | +3.25 | 20.00 | 1, 1, 1 | 0.904 | 16240, 43738, 16580 | 429.8, 1175.5, 437.6 | 34.0 |
| fast_hot | -0.47 | +1.39 | -16.79 | 1, 1, 1 | 1.698 | 20905, 53022, 20754 | 538.1, 1349.0, 538.7 | 40.4 |

The skew runs simulate 306 ns and the zero-skew run 882 ns, 1494 ns a corner against 1806 ns
before. fast_hot was not compared with its own cold start here. Its offset and +150 ps error
are those of the CI run (-16.79 and +1.39 ps), and the README gives no fast_hot figure at
-150 ps. A run with trtol 20 and the 1 ns step read the same rows there. The wake bench as
committed was also run end to end (`signoff sim signoff/gigtick.toml wake --corner
slow_cold`, with its own cal run) and read 146.051 ns, met.

For the cold start at slow_cold, the zero-skew run (986 ns) took 1545 s of CPU, against
1175.5 s for the settled run of 882 ns. The CPU of its two skew runs was not taken apart from
the cal run's: the whole command took 54.7 CPU-minutes.

| wake run at slow_cold | wake_p150_ns | wake_m150_ns | wake_ns | time points (+150, -150) | CPU, s (+150, -150) |
|---|---|---|---|---|---|
| before: cold start (README; -150 ps from doc/failures.md) | 142.05 | 138.05 | 142.05 | not recorded | not recorded |
| operating point in PD, 200 ohm drives | 146.05 | 142.06 | 146.05 | 15371, 15149 | 343.6, 334.2 |
| the same with trtol 20 and the 1 ns step | 146.05 | 142.06 | 146.05 | 14839, 14593 | 371.7, 365.0 |
| operating point in PD, drives as before (50 ps, no resistance) | 154.04 | 142.05 | 154.04 | 15379, 15095 | 384.1, 388.3 |

Each wake run simulates 340 ns, 20 ns of them in PD. The first settled code moves by a few
cycles with the start and the drives (the settled start alone read 154.04 ns at +150 ps, and the
200 ohm drives 146.05 ns), most likely because it depends on where the loop's path first meets
its two levels. Every reading stays under the 200 ns of the row, and the wake bench as committed
reads 146.05 ns.

In all, the whole-core runs of the tdc bench at three corners and of the wake bench at slow_cold
take 132 CPU-minutes in these design runs (46.3, 34.0 and 40.4 for the tdc corners, 11.3 for the
wake bench), against the target of well under about 60. The simulated time of the tdc bench is
now the 4 zero-skew frames, one frame per skew and the 98 ns before the first frame, and the
per-ns cost is set by reltol, which slow_cold does not let go. At tt alone, reltol 3e-3 would
take 39 % fewer time points, but the same deck runs at every corner.

## Cal bench from each setting's operating point (design review S2)

benches/cal.sp now runs each of its 24 settings as a transient from that setting's own
operating point, one after another in one ngspice run, so no select change kicks the starve
bias inside a measurement (doc/benches.md). From the operating point the first CLK1 edge reads
the same Delta at every code, because the select latches are loaded by it, and Delta then
settles within 0.1 ps by the fourth edge. The loops run at their settled period from the
first lap, and alternate by a few ps from lap to lap at the longer settings (Pa(7) at tt about
2032 and 2037 ps in turn), so the periods are taken over an even number of laps.

### Integration settings

Short design runs at slow_cold with tools/gtsim (schematic, gt_osc too, nominal) of three
settings from their own operating points: direct D = 7 for 28 ns, then Pa(7) and Pa(0) for
42 ns each. Delta(7) is the mean of the fourth to seventh CLK1 edges and each period the mean
over the laps after the first two. CPU is the whole ngspice run.

| integration | CPU, s | Delta(7), ps | Pa(0), ps | Pa(7), ps | Pa(7) - Pa(0), ps |
|---|---|---|---|---|---|
| gear, reltol 1e-4, cap 10 ps (the old deck's) | 132.0 | 371.78 | 2087.89 | 2462.24 | 374.35 |
| gear, reltol 1e-4, cap 100 ps | 136.0 | 371.87 | 2091.60 | 2472.72 | 381.12 |
| gear, reltol 5e-5, cap 5 ps | 203.3 | 372.89 | 2082.27 | 2457.47 | 375.20 |
| gear, reltol 1e-4, chgtol 1e-16, cap 100 ps | 319.2 | 372.74 | 2081.97 | 2458.13 | 376.16 |
| gear, reltol 3e-4, cap 100 ps | 99.7 | 370.12 | 2106.28 | 2491.95 | 385.66 |
| gear, reltol 1e-3, cap 100 ps | 63.6 | 362.61 | 2146.06 | 2537.72 | 391.66 |
| trap, reltol 1e-3, cap 100 ps | 46.6 | 341.92 | 2154.22 | 2553.79 | 399.57 |
| trap, reltol 3e-4, cap 100 ps | 84.4 | 369.72 | 2094.72 | 2481.05 | 386.34 |
| trap, reltol 1e-4, chgtol 1e-16, cap 100 ps | 261.4 | 373.14 | 2081.07 | 2456.98 | 375.91 |
| trap, reltol 1e-4, cap 10 ps (chosen for the oscillator settings) | 135.5 | 372.93 | 2082.20 | 2457.42 | 375.22 |
| trap, reltol 5e-5, abstol 0.5 pA, vntol 0.5 uV, chgtol 5e-15 C, cap 5 ps | 222.9 | 373.11 | 2080.86 | 2456.23 | 375.37 |

At reltol 1e-3 the periods wandered by up to 40 ps from lap to lap. Trapezoidal integration at
a 10 ps cap reads what gear reads at a 5 ps cap for the CPU time of gear at 10 ps.

### Chosen settings against halved ones

The committed deck runs the oscillator settings with trap, reltol 1e-4 and a 10 ps cap, and
the direct settings with a 5 ps cap and half the tolerances. Halved means half the cap and
half of reltol, abstol, vntol and chgtol again in both parts. The runs are signoff's decks of
the cal bench at tt and slow_cold (nominal, schematic but for the drawn gt_osc, extracted),
changed by hand for the settings and run with ngspice in build/dev: a signoff sim run with
every setting at 10 ps (tt on be9d6dc, slow_cold on bdd5abb, read with the gtmeas.cal of
6cd085d), the same deck with everything halved, and a run of its
direct settings alone at 2.5 ps and a quarter of the tolerances. Because every setting starts
from its own operating point, a setting's waveforms depend only on its own settings, so the
chosen figures combine the halved run's direct files with the oscillator files of the signoff
sim run, and the halved figures the 2.5 ps direct files with the halved run's oscillator
files. The tt runs ran Pa(0) for 52 ns (26 laps); the deck now runs it 62 ns. The committed
deck (signoff sim of 6cd085d, nominal) then read exactly the chosen figures at tt and
slow_cold, so the combination is the deck's own reading.

| figure | tt chosen | tt halved | change | slow_cold chosen | slow_cold halved | change |
|---|---|---|---|---|---|---|
| sum_ps | 338.626 | 338.805 | +0.179 | 373.128 | 373.193 | +0.065 |
| share1_err_pct | -1.317 | -1.347 | -0.030 | +0.078 | -0.024 | -0.102 |
| share2_err_pct | -0.009 | +0.106 | +0.115 | -0.013 | +0.044 | +0.057 |
| share3_err_pct | +0.584 | +0.544 | -0.040 | -0.204 | -0.192 | +0.012 |
| share4_err_pct | +0.324 | +0.321 | -0.003 | +0.023 | +0.057 | +0.034 |
| share5_err_pct | +1.204 | +1.098 | -0.106 | -0.083 | -0.109 | -0.026 |
| share6_err_pct | +0.350 | +0.485 | +0.135 | +0.391 | +0.406 | +0.015 |
| share7_err_pct | -1.106 | -1.175 | -0.069 | -0.192 | -0.181 | +0.011 |

Every share moved by less than 0.14 point and the sum by less than 0.18 ps, so the figures now
judge the circuit. With the direct settings at 10 ps as well, halving moved the sum at tt by
0.51 ps (338.114 to 338.626 ps) and shares by up to 0.17 point, and at slow_cold the sum by
0.24 ps, which is why the direct settings take the finer step. rx_high_ns reads 2.43 ns at tt
and 2.70 ns at slow_cold.

At fast_hot the committed deck (signoff sim of 6cd085d, `--samples 3`) read sum_ps 278.25 ps
nominal and 274.32 to 282.61 ps in the samples. Every nominal share was within 0.97 %; in the
samples share4 read +1.37, +1.35 and +0.27 % and share5 up to +1.08 %, every other value within
0.84 %. tt and slow_cold were not run with samples on this deck, and fast_hot was not run
halved.

### CPU time

The CPU time of each ngspice process was read from /proc every 5 s, and a run's direct part
is its CPU time when it wrote direct7.txt. The oscillator part is what the tdc and wake
benches run (the same 16 settings with `let direct = 0`); that run was not made on its own
here, so its figures are the oscillator parts of full runs.

| run | tt | slow_cold |
|---|---|---|
| cal bench with every setting at 10 ps (signoff sim, nominal, tt on be9d6dc, slow_cold on bdd5abb) | 928 s | 1218 s |
| its direct part / its oscillator part | 258 s / 670 s | 229 s / 989 s |
| every setting halved (by hand) | 1505 s | 1893 s |
| its direct part, which is the committed deck's | 411 s | 359 s |
| direct settings alone at 2.5 ps | 654 s | 649 s |
| committed cal bench (signoff sim of 6cd085d, nominal) | 1036 s | 1342 s |
| its direct part / its oscillator part | 361 s / 675 s | 367 s / 975 s |

At fast_hot the committed deck took 987 s nominal and 964 s and 910 s in mismatch samples 1
and 2 (signoff sim of 6cd085d), of which 389, 374 and 358 s were the direct part and 598, 590
and 552 s the oscillator part. A cal-type run therefore costs about 17 CPU-minutes at tt, 22 at
slow_cold and 15 at fast_hot, and the oscillator-only run of the tdc and wake benches about 11,
16 and 9 CPU-minutes, against the 3 CPU-minutes asked. The oscillator settings alone need 16 settings of at least 18 laps, about
540 ns of loop at tt and 860 ns at slow_cold, at about 1 CPU-second a ns at these settings,
and a looser reltol or step cap moved the periods by more than the shares can bear.

## Bench costs

The shorter benches were run again with a coarser step where the figures allowed it. Each pair
below is a design run with tools/gtsim on the schematics (gt_osc extracted where the bench uses
it), nominal, one thread, user CPU of the ngspice process, on the state of f502e30.

| bench | corner | before | CPU, s | after | CPU, s | figures before / after |
|---|---|---|---|---|---|---|
| bias | tt | 20 ps cap, 1020 ns | 246 | 100 ps cap, 520 ns, settled values over 420..500 ns | 26 | start_ns 67.024 / 67.049, vr_start_ns 39.704 / 39.697, lines_ns 62.306 / 62.300 |
| bias | slow_cold | as above | 237 | as above | 27 | start_ns 63.475 / 63.483, vr_start_ns 70.242 / 70.242, lines_ns 96.268 / 96.264 |
| bias | fast_hot | not run | | as above | 26 | start_ns 34.957 (CI of e32df43: 35.0) |
| pfdwake | tt | 2 ps cap | 155 | 5 ps cap | 64 | first_up_minus_dn_ps 101.59 / 101.63 (10 ps: 101.36 in 40 s) |
| pd | fast_hot | 20 ps cap | 278 | 50 ps cap | 136 | idd_na 839.0 / 843.3 (100 ps: 856.4 in 119 s) |
| pumpgain | tt | default solver | 368 | KLU | 346 | every gain and mismatch the same to 4 digits |

The bias deck has no clock, so its steps are set by the start-up alone. pumpgain did not take
a coarser step: at 20 ps its mid-level mismatch read 4.41 % against 3.25 % at 10 ps, and
trapezoidal integration moved its zero-skew charge from 2.25 to 1.47 ps, so only KLU was
kept. The bias fault (bias_startup_open) reruns the bias bench at every corner, so the bias
change counts twice in CI.

The costs of the whole sign-off, per bench, are in README.md. The cal runs and the whole-core
runs take most of it (the sections above), and neither came down to its planned cost: a cal run
that resolves its shares averages 16 laps of whole prescaler cycles in each of 16 oscillator
settings, and the whole-core runs hold their slow_cold frames only at reltol 1e-3.

## Where a cal-type run spends its time

These design runs look for a cheaper way to time the oscillator settings. Each is a deck made
from benches/cal.sp with tools/gtsim at tt on the schematics (gt_osc on its schematic too, so the
periods are shorter than in the signoff runs), nominal, one thread, on the state of ce7d333.

### Profile of one setting

Pa(3) ran for 20 ns from its own operating point, and `rusage all` printed the counts. Every
run with the 10 ps cap takes 2068 time points, so the step is set by the cap and not by the
truncation error. Newton takes about four iterations a point at every tolerance tried. Of 24.4 s
of analysis, 21.4 s is spent loading the matrix (the PSP evaluations), 0.8 s factoring and 0.3 s
solving.

| settings (trap) | time points | iterations | analysis, s | four laps from lap 3, ps |
|---|---|---|---|---|
| reltol 1e-4, cap 10 ps (the deck's) | 2068 | 8154 | 24.4 | 5718.43 |
| the same, trtol 20 | 2068 | 8151 | 27.7 | 5718.58 |
| the same, chgtol 1e-13 | 2068 | 8151 | 24.6 | 5718.58 |
| the same, abstol 10 pA, vntol 10 uV | 2068 | 7964 | 25.2 | 5718.43 |
| reltol 2e-4, cap 10 ps | 2068 | 8073 | 21.8 | 5718.58 |
| reltol 3e-4, cap 10 ps | 2068 | 8041 | 21.9 | 5718.58 |
| reltol 1e-3, trtol 0.7, cap 10 ps | 2068 | 7803 | 20.6 | 5718.38 |
| reltol 1e-4, cap 20 ps | 2310 | 9162 | 24.3 | 5724.44 |
| reltol 1e-4, cap 50 ps | 2317 | 9316 | 24.5 | 5724.50 |

Looser Newton tolerances save at most 16 % because the iteration count hardly moves. Where the
truncation error sets the step, it takes more points than the cap and reads each lap about
1.5 ps longer.

### Larger steps against the shares

Pa(0), Pa(3) and Pa(7) ran for 38 ns each in one run, and each period is the mean of the 16
laps after the first two. The ratio (Pa(3) - Pa(0)) / (Pa(7) - Pa(0)) stands in for a share,
whose 0.2 point is 0.2 % of this ratio. CPU is the whole ngspice run.

| settings | CPU, s | Pa(0), ps | Pa(3) - Pa(0), ps | Pa(7) - Pa(0), ps | ratio | change |
|---|---|---|---|---|---|---|
| trap, reltol 1e-4, cap 10 ps (the deck's) | 122 | 1283.68 | 146.42 | 342.68 | 0.42729 | |
| halved: reltol 5e-5, abstol, vntol and chgtol halved, cap 5 ps | 227 | 1280.98 | 146.71 | 343.27 | 0.42740 | +0.03 % |
| trap, trtol 20, cap 50 ps | 97 | 1291.17 | 146.45 | 350.37 | 0.41797 | -2.2 % |
| trap, trtol 50, cap 100 ps | 70 | 1311.27 | 147.37 | 370.49 | 0.39777 | -6.9 % |
| gear, trtol 20, cap 50 ps | 132 | 1299.44 | 145.22 | 345.70 | 0.42006 | -1.7 % |
| trap, reltol 3e-4, trtol 2, cap 50 ps | 138 | 1284.69 | 146.59 | 344.84 | 0.42509 | -0.5 % |

Only the deck's settings and the halved ones agree within 0.2 %. Every setting that takes a
longer step moves the ratio by 0.5 to 7 %, so it cannot judge a share.

### What a cal-type run costs at least

A run needs about 1.2 CPU-seconds a ns for the oscillator settings and 1.6 for the direct
ones. Its 16 oscillator settings of 18 laps each simulate at least 540 ns at tt and 810 ns at
slow_cold. Its 8 direct settings of 7 CLK1 edges simulate 220 ns, and the edges cannot be cut
either, because the longest steps still settle: in signoff's cal run of ac93c2e at tt, Delta(0)
read -338.56 ps at the third edge and -339.03 ps at the sixth, and Delta(7) +337.85 and
+338.32 ps. That gives at least 11 CPU-minutes at tt and 16 at
slow_cold, where the design plans 3. The loop has to be timed over 16 whole laps, the device
evaluations take 88 % of the time, and no tolerance that holds the shares takes fewer points,
so the plan's 3 CPU-minutes is out of reach on this simulator by a factor of about four. The
locked share rows run 12 such runs and the inl rows will run 18 more, so the CI budget of 150
(200 with the model bench) cannot be kept while CI runs every locked row (pending ci_budget).

## Logic timing through the flow

Runs of the flow bench (`signoff sim signoff/gigtick.toml flow`, ORFS on two threads, routed,
5 % derate) on the reworked gt_conv. Before them the bench read -5.330 ns at slow on 9251b22,
from the serial step sum. Leakage is with PD high, from Liberty.

| attempt | commit | change | setup, slow | hold, slow | setup, fast | hold, fast | route violations | core / cell area, um2 | PD leakage slow / fast / typ, nA | CPU, min |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 8dd4f40 | step sum and d_k sum as registered adder trees, words 5 cycles after their frame | -1.037 | +0.210 | +0.134 | +0.060 | 0 | 193212 / 93333 | 5483 / 2087 / 1078 | 13.0 |
| 2 | 73875c2 | as 1, each frame's sum starts at -24 sum d_k, so the word stage only saturates | -1.410 | +0.174 | +0.135 | +0.059 | 0 | 193843 / 95394 | 5582 / 2121 / 1097 | 13.2 |
| 3 | ba42488 | as 2, ABC given a 2 ns delay target (flow/config.mk) | -1.410 | +0.174 | +0.135 | +0.059 | 0 | 193843 / 95394 | 5582 / 2121 / 1097 | 16.5 |

In attempt 1 the worst path ran from dk_quad to dk_sum, a single 19-bit add followed by 30
sg13g2_buf_1 in series (rebuffer instances of the setup repair after the clock tree). The
word's subtract and saturation took 4.0 ns of logic at slow with no such chain (-0.66 ns), so
attempt 2 moved the offset into the accumulator's start value. Its worst path is dk_pair to
dk_quad, five gates with 33 buffers in series (4.07 ns of the path, read below). The outputs to the
analog core miss their own 1 ns budget by up to 0.85 ns in every attempt.

The routed paths were read again in a signoff sim of flow on 3de3f5e (whose logic and flow
files are those of 73875c2; every figure of attempt 2 came out again, 16.6 CPU-minutes), from
its sta_slow.log. The worst path, dk_pair[52] to dk_quad[21], has five gates (the flop's Q,
a22oi, o21ai, nand2, xnor2: 0.97 ns) and 33 sg13g2_buf_1 in series with a fanout of one
(4.07 ns): 32 rebuffer instances of the setup repair after the clock tree and one of the
placement repair. The gates lie within 16 um of each other and the buffers within 30 um of
them, so the chain is no repeater for a long wire. The next paths, quad_sum[18] to
step_sum[2] and dk_pair[52] to dk_quad[20], have the same shape (30 and 34 buffers). The same
path on the synthesised netlist (1_2_yosys.v) with the slow Liberty, ideal clocks and no wire
(OpenSTA, run by hand outside the bench) takes 0.95 ns and has +2.75 ns slack. There the
worst CLK1 paths are the accumulator's add into acc[24] (4.16 ns, -0.47 ns) and quad_sum[34]
(-0.35 ns). The setup repair after the clock tree (repair_tns 100) worked for about 1,290
passes on 86 endpoints while its worst slack stayed at -0.906 ns on CALS, an output into the
analog core that it cannot repair, and inserted 344 buffers. Two causes remain, then: the
repair's rebuffering grows chains on paths that had slack (as reported in OpenROAD issues
1708, "Resizer produces long chains of buffers", and 2302, "rsz: overzealous rebuffering"),
and the accumulator and quad-sum adds miss by up to 0.47 ns at slow before any wire. The
earlier reading of this paragraph, a 3.7 ns add from dk_pair to dk_quad, is not borne out by
these reports and is withdrawn.

Attempt 3 gave ABC a 2 ns target, but the ORFS speed script does not use it: synthesis wrote
the same netlist and every figure came out as in attempt 2, so the setting was reverted. A
design run outside the record on the state of attempt 2, with the analog outputs' budget set
to 0 ns in a copy of the SDC, still read -1.38 ns on the same add with its chain. The three
attempts are used, so the row stays pending with its best figure until the rest of the
specification is built. The next attempt is planned as a setup repair sequence without
BufferMove (ORFS SETUP_REPAIR_SEQUENCE), with the accumulator and quad-sum adds split by a
registered carry.

The rtl bench (`signoff sim signoff/gigtick.toml rtl`) on ba42488, whose logic and benches are
those of 73875c2, read 0 failed checks and 0 unknown outputs.

The word times of the tdc runs come from the logic alone: an Icarus run of
gt_conv_cosim with the 4-cycle wake hold, CLK1 as benches/tdc_core.sp drives it (first rise at
2 ns) and the d_k loaded at start. The first and fourth words leave at 306.04 and 882.04 ns,
against 298.04 and 874.04 ns on 450a58c.

## The model against the transistors at tt

`make agree-run` ran the model (model/gt_model.sv on 7a0ed8f) with the parameters of the
model bench's run at tt (tests/cases/model/tt_b7afc71.params: schematic blocks with gt_osc
extracted, nominal) against the frames of the tdc bench at tt in the CI run of ac93c2e. Both
start from the logic's wake and read the same frames, one at -150 and +150 ps and four at zero
skew, and both readings go through the same registers (2557 2533 2560 2543 2567 2545 2513).

| row | model minus transistors | limit |
|---|---|---|
| agree_m150 | +4.03 ps | within 3 ps |
| agree_zero | +0.51 ps | within 3 ps |
| agree_p150 | 0.00 ps | within 3 ps |

At -150 ps the two read a single frame each, and one frame's residue is about 2 ps a count
(design review S4), so the -150 ps figure waits for the skew runs of two frames or more.

### In the tdc bench

The tdc bench now runs the model's block runs itself, beside its three whole-core runs, and
prints the agree figures (doc/benches.md). `signoff sim signoff/gigtick.toml tdc --corner tt`
of c35687f (schematic blocks with gt_osc extracted, nominal) took 34.8 min wall with up to six
ngspice processes and printed:

| figure | value |
|---|---|
| registers d1..d7 | 2557 2533 2560 2543 2567 2545 2513 |
| err_m150_ps | -3.7150 |
| err_p150_ps | +0.9792 |
| offset_ps | 1.9926 |
| code_span_m150, code_span_zero, code_span_p150 | 1, 1, 1 |
| power_mw | 1.23765 |
| agree_m150_ps | +4.0261 (limit 3, missed) |
| agree_0_ps | +0.5052 |
| agree_p150_ps | 0.0000 |

The three block runs cost 5.77 (direct cal settings), 4.39 (pump) and 3.95 (flash)
CPU-minutes, 14.1 in all, each from its process's own rusage. They ended well before the
zero-skew core run, so the bench's wall time did not grow. The parameter file the bench built
holds the same 61 values as tests/cases/model/tt_b7afc71.params of the model bench's run at
b7afc71, and the same block results copied into a single cal folder give a byte-identical file
through the model bench's path (gtmeas.modelrun.parameters with one folder). `make agree-run
AGREE_TDC=` that run's folder, with tt_b7afc71.params, prints the same three figures to four
decimals.

The bench was run at tt only. At slow_cold and fast_hot the model refuses the pump's levels
(design review S1), and the bench then leaves the agree figures out. That path is covered by
tests/test_agree.py and by pump runs of c35687f (`signoff sim signoff/gigtick.toml pumpgain`,
schematic): their records give levels low, mid, high of +338, +131, +366 mV from VREF at
slow_cold and -634, -119, -187 mV at fast_hot, as in the CI run of ac93c2e. The bench's
comparison step, given the fast_hot pump run with the tt cal and flash runs above, printed the
refusal and left the figures out. No tdc run was made at those corners.

## The planted pump fault against the model bench

tests/faults/pump_mirror_missized.patch widens the source mirror's two PMOS (MCP_PBO, MCP_PTO)
by 10 %, a fault of sweeps/gigtick_model.toml that must fail spec:inl. It was run by hand on a
copy of 3de3f5e with the patch applied (`make all`, then `signoff sim sweeps/gigtick_model.toml
model --corner tt --samples 0`), not through signoff's fault check, because every fault of
that configuration would run the model bench at each corner and sample it asks for (about 36
CPU-minutes a sample at tt). The block runs cost 19.74 (cal), 5.66 (pump) and 5.60 (flash)
CPU-minutes. The bench then stopped without figures:

    model: PumpError: gains must be positive (up -8.067e+07, dn 2.232e+08 V/s): a swapped edge or a dead pump

The pump's gain record shows why: each zero-skew cycle moves VINT by -13 to -18 mV (the clean
pump's q0 is +0.75 mV), because the stronger source outweighs the sink through the PFD reset
in every cycle, so VINT walks far between the skew steps and one level's UP fit comes out
negative. The model rows (inl, inl_stretch, inl_uncal, monotonic) get no figure and fail for it. The fault is
therefore caught at tt, but by a refused record, not by a moved INL figure, which the
specification asks of one circuit fault. The other corners and the samples were not run. On
the re-centring gain bench that followed, the same patch is not caught (next section).

## Noise estimate at tt

`make noise` on fd9a48c (tt, schematics, gt_bias feeding the pump; 10 min 19 s wall, 10.3
CPU-minutes, one ngspice process at a time) with tests/cases/model/tt_b7afc71.params. It is an
estimate from .noise at fixed operating points (doc/benches.md gives the method), not a
periodic noise analysis, which ngspice does not have.

| part | figure | one frame's reading, rms |
|---|---|---|
| pump: current noise into VG over 48 pulses of 266 ps (PFD reset 167.1 ps from pfdcp_timing, plus the largest code step, 98.5 ps) | 409 aC (UP), 518 aC (DN) | 0.423 ps |
| OTA: VINT's change over a frame, pump idle | 0.98 mV | 0.061 ps |
| comparators: worst preamp noise at the input (comparator 1) | 0.575 mV | 0.051 ps |
| delay line: edge jitter a cycle, paths a and b | 0.557, 0.518 ps | 0.110 ps |
| all | | 0.444 ps |

The pump's current noise is spread over the band: each decade from 1 kHz to 1 MHz, and each
from 100 MHz to 10 GHz, gives 170 to 260 aC of the DN pump's charge, so both flicker noise and
the devices' white noise count. A first version of the estimate (702e670) held UP or DN on
through the whole cycle and took VINT's change over one cycle as charge at the loop's input; it
read 1.39 ps, because it let the pump's noise in for 4 ns a cycle instead of its on time and
counted the OTA's noise at VINT as input. It was replaced on fd9a48c before any figure of it
was published.

## The re-centring gain bench and the model at tt

The gain bench re-centres VINT before every step since 91ef324 (doc/benches.md,
doc/failures.md). `signoff sim signoff/gigtick.toml pumpgain` on 91ef324, each corner alone:
8.2 CPU-minutes at tt, 8.2 at slow_cold and 8.2 at fast_hot (8:11, 8:10 and about 8 min wall),
pump_match 7.10, 8.49 and 4.84 %, with the levels in order at every corner. The tdc bench's
model can therefore take the pump's parameters at slow_cold and fast_hot; its agree figures
there come from the CI run at the end of this step (README.md).

The model bench then ran at tt, nominal, on three copies of 91ef324 at once (`make all`, then
`signoff sim sweeps/gigtick_model.toml model --corner tt --samples 0`; schematic blocks with
gt_osc extracted; each about 21 min wall on 8 shared cores):

| copy | pump | gain_mismatch_pct | q0_mv | inl_cal_ps (at) | inl_raw_ps | reversals | block runs, CPU-min (cal, pump, flash, sweep) |
|---|---|---|---|---|---|---|---|
| 91ef324 | as designed | +7.10 | +0.76 | 1.457 (+48 ps) | 1.508 | 2 (at -149 and +47 ps) | 18.67, 8.57, 4.89, 1.07 |
| with tests/faults/pump_mirror_missized.patch | source mirror 10 % wide | -4.87 | -16.78 | 1.238 (+198 ps) | 1.169 | 0 | 18.59, 8.59, 4.91, 1.07 |
| design run, source mirror 4 % narrow (3.92u, 15.67u), not a planted fault | | +11.48 | +7.70 | 1.504 (+25 ps) | 1.344 | 3 | 18.58, 8.53, 4.92, 1.13 |

On the re-centring bench the model carries the pump's real mismatch at the loop's levels, and
the INL at tt rises from 0.89 to 1.46 ps, within 1.5 ps by 0.04 ps: the bow inside each code
step of design review S1 (doc/inl.png, from this run). The planted fault is no longer caught
at tt: it makes the source stronger, which turns the pump's own +7.1 % into -4.9 % and lowers
the INL. It stays in as a listed miss (signoff/pending, fault_model) until the pump of design
review S1 has one gain for both signs, when a tenth of mis-sizing either way shows as a tenth
of mismatch. With the old bench the same patch was refused (the section above), and the 4 %
narrow copy stopped in the model on levels out of order, so neither figure of the old bench
judged the pump at its levels.

## The CI run of c3e1254

The fresh-clone `.ci/run` of c3e1254 (8 cores, empty HOME) took 5623 s wall (93 min) and
652.3 CPU-minutes (39023 s user, 114 s system). `make test` passed (237 tests). signoff/gigtick.toml
gave SIGNOFF FAIL, because nothing failed under the pending row gigtick:spec:agree_p150, so
make stopped before gt_osc.toml and gt_dline.toml; every other failure was pending, and both
planted faults of gigtick.toml were caught. Every transistor row read as in the runs of ac93c2e
and 1d09fba except pump_match (7.10, 8.49, 4.84 %), which follows the re-centring gain bench.
The tdc bench ran the model at every corner for the first time:

| corner | agree_m150_ps | agree_0_ps | agree_p150_ps |
|---|---|---|---|
| tt | +6.0391 | +1.5157 | 0.0000 |
| slow_cold | +8.8978 | +5.5552 | 0.0000 |
| fast_hot | -1.6570 | -1.2577 | -1.6594 |

At tt the model on the re-centring bench's pump reads 2.0 ps further from the transistors at
-150 ps than it did on the old bench's (+4.03 ps on c35687f). b469a8d takes agree_p150 off the
pending list.

## The pump of design review S1 at tt

f8e1c8c sends B7 into the PFD through one of the line's own starved stages (B7D) and runs a DC
bleed into VG, so that every residue above -t_off moves VINT through the sink
(doc/failures.md, the one-polarity pump). Runs on that state, schematic blocks with gt_osc
extracted where the core runs:

| run | what | CPU | figures |
|---|---|---|---|
| design runs of the wake deck with a measure of B7 to B7D, one per corner | offset delay t_off | under 1 min each | 134, 186, 102 ps at tt, slow_cold, fast_hot; DN (the reset overlap) 168, 260, 124 ps |
| `signoff sim` of pumpgain at tt, bleed 0.14 of a PCP unit (working tree, not committed) | gains | 9 min wall | mismatch -1.78, -2.50, -1.75 % (mid, high, low); zero-skew charge -48.8 ps |
| `signoff sim` of pumpgain at tt on f8e1c8c (bleed 0.10 of a unit) | gains | 9 min wall | mismatch -2.31, -1.95, -1.88 %; zero-skew charge +1.41 ps; gt_pfdcp 324 uW |
| `signoff sim` of pfdwake at tt, slow_cold, fast_hot on bc9f4d2 (the wake deck compares the first cycle's UP - DN with the third's) | first pairing | 1.1 min each | 96.98, 97.59, 96.10 ps (limit 90..110) |
| tools/gtsim of benches/blocks/pfdcp_decide.sp at slow_cold on f8e1c8c (measured against the bleed's ramp) | decision | about 7 min | 0.143 LSB off the settled VINT at worst (0.064 on the old pump); settled 129 ps after CKC in the worst cycle (190 ps before it on the old pump) |
| `signoff sim` of tdc at tt on f8e1c8c | whole core, one frame a skew, four at zero | about 38 min wall, beside the model bench | err_m150 -1.65, err_p150 +2.96, offset -10.13 ps, power 1.255 mW, code spans 1; agree_m150 +14.09, agree_0 +10.61, agree_p150 +8.13 ps |
| `signoff sim sweeps/gigtick_model.toml model --corner tt --samples 0` on f8e1c8c | model sweep | 34.0 CPU-min (cal 18.44, pump 9.36, flash 5.18, sweep 1.04) | inl_cal_ps 0.824 (at +145 ps), inl_raw_ps 0.743 (at -148 ps), 1 reversal (146.90 then 146.52 ps at +146 and +147 ps); gain_mismatch_pct -2.31, leak_ff -1.20 |

At tt the model's INL falls from 1.46 ps on the old pump (91ef324) to 0.82 ps, and the
reversals from two to one: the bow of design review S1 is gone from the model, and what is
left is the pump's 2 % curve and the leak. The transistor loop holds its skew rows at tt
(-1.65 and +2.96 ps against 4), but the model now reads 8 to 14 ps above the transistors at all
three skews, about 8 ps further than on the old pump: a static charge of the loop that the
gain bench does not see.

One part of it was read at block level: a copy of the wake deck at tt with S4 toggling 0.15 ns
after each later edge, as the line's latches apply the selects, against the same deck with S4
held (design runs, four runs of under a minute). Over each rise-and-fall pair the code
injection leaves -0.86 mV on the old pump (44dc6ac) and +0.78 mV on the new one.
The steps now reach VG while the reset overlap, t_off later than before, still runs. That is
about 2.5 ps of the 8 ps at a skew where the selects toggle every cycle.

A second part is the offset stage's edge sensitivity. The same wake deck at tt with B7's
source edge at 40, 80, 160 and 240 ps (A7 at 80 ps; design runs on the netlist of f8e1c8c)
gives UP - DN less the skew at the pins (0.6 V crossings) of 137, 143, 157 and 171 ps: the
starved inverter's delay grows by about 0.17 ps for each ps of B7's edge, because its PMOS
holds the output up until the slow input has nearly turned it off. The gain bench drives B7
with 80 ps edges through 200 ohm; in the core B7 comes from gt_dline's 2.4u/1.2u output
inverter into about 17 fF (wire, gt_osc, the line's own enable and the offset stage), a
different edge, so the offset that the model takes from the gain bench is not the one the
loop sees. 20 to 40 ps of edge difference gives 3 to 7 ps; B7's edge in the core was not
read. The planned fix buffers A7 and B7 alike with unstarved inverters in gt_pfdcp, so that
the starved stage and the PFD see the pump's own edges.

In the frames at zero skew the transistors read RAW 163 in three frames and 162 in one (mean
code 3.40), against the model's 168 (codes 3 and 4 in turn); at -150 ps 88 against 95, at
+150 ps 238 against 242. The rest of the offset is not analysed.

## The CI run of bc9f4d2

The fresh-clone `.ci/run` of bc9f4d2 (8 cores, empty HOME), the first on the pump of design
review S1, took 4471 s wall (74 min) and 528.5 CPU-minutes (31617 s user, 92 s system).
`make test` passed (237 tests). signoff/gigtick.toml gave SIGNOFF FAIL, because skew_m150
missed at slow_cold (-7.31 ps against 6) and was not on the pending list, so make stopped
before gt_osc.toml and gt_dline.toml. Every other failure was pending, and both planted faults
of gigtick.toml were caught. Figures that the pump moved (schematic blocks, gt_osc extracted):

| row | tt | slow_cold | fast_hot | on the old pump (c3e1254) |
|---|---|---|---|---|
| skew_m150, ps | -1.65 | -7.31 | +2.10 | -3.72 .. -0.04 |
| skew_p150, ps | +2.96 | +4.50 | +1.25 | +0.98 .. +3.62 |
| offset (zero-skew reading), ps | -10.13 | +97.42 | -85.24 | -17.32 .. +20.11 |
| pump_match, % | -2.31 | -1.86 | +8.28 | +7.10, +8.49, +4.84 |
| agree_m150, ps | +14.09 | +24.45 | +8.58 | +6.04, +8.90, -1.66 |
| agree_zero, ps | +10.61 | +16.14 | +7.89 | +1.52, +5.56, -1.26 |
| agree_p150, ps | +8.13 | +8.94 | +6.68 | 0.00, 0.00, -1.66 |
| pfd_wake_pairing, ps | 96.98 | 97.59 | 96.10 | 98.31 .. 102.40 |
| wake, ns | | 174.06 | | 146.05 |
| power, mW | 1.255 | | | 1.238 |

The offset now spans about a code step each way over the corners, because the offset delay
follows the process (186 ps at slow_cold, 102 at fast_hot) while the bleed returns a fixed
charge. pump_match at fast_hot reads +8.28 %: with t_off at 102 ps the bench's -90 ps step
leaves 12 ps of sink-alone time, and the fit there was not analysed further. The other rows
(shares, sums, bias start, stability, code spans, pd_current 873 nA, the logic and flow rows)
read as before or within their earlier ranges. a783648 puts skew_m150 on the pending list.

## The CI run of a783648

The fresh-clone `.ci/run` of a783648 (8 cores, empty HOME), with skew_m150 on the pending
list, took 5022 s wall (83 min) and 587.1 CPU-minutes (35116 s user, 109 s system) and returned
0. `make test` passed (237 tests). Verdicts: gigtick SIGNOFF OPEN (every failure pending, both
planted faults caught), gt_dline SIGNOFF OPEN (DRC, LVS, extraction and its planted fault pass;
dline_sum on the extracted block gave no value at tt and slow_cold, as before), gt_osc SIGNOFF
PASS. Every figure of signoff/gigtick.toml equals that of the run of bc9f4d2 (values.csv of the
two runs compared line by line).
