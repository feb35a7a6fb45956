# Benches

Each deck opens with its title. What a bench applies and what it prints is kept here.

## benches/bias.sp

gigtick bias bench: gt_bias start-up from PD release, loaded as in the core, and the delay line's bias lines. IB_DL feeds gt_dline itself (its starve mirror diode, the receivers' stretch devices and the four bias lines), with the clocks and controls held low, so the line voltages have no switching ripple. IB_CP and IB_OTA each feed a diode-connected NMOS like the receiving block's input device. Figures: start_ns (IB_OTA within 2 % of its settled value after PD release), vr_start_ns (IB_DL within 2 %), lines_ns (the diode node and all four bias lines within 1 mV of their settled values), and the settled currents.

## benches/blocks/dline_direct.sp

gt_dline block bench: direct delays Delta(D) = t(A7 rise) - t(B7 rise), D = 0..7, tau per cell, power. CLK1 and CLK2 at 250 MHz with the same edge time, 80 ps edges through 200 ohm. Q = thermometer D, stepped 1.5 ns after a rising edge (both-high window), two cycles per code, measured in the second. IB_DL from an ideal 40 uA source scaled with VDDA (bench stimulus for gt_bias). A7 and B7 each load two inverter inputs (the PFD and the oscillator). It also runs as bench dline of signoff/gt_dline.toml, on the extracted block at tt, slow_cold and fast_hot, where the row dline_sum holds sum_ps to 260..420 ps. The deck needs every edge through the line within 1.5 ns of CLK1, because Q steps then.

## benches/blocks/flash_dec.sp

gt_flash block bench: every comparator k = 1..7 at +-2 mV and +-1 mV, decision time, kickback, power, PD. For each k, VINT = Tk + d (T4 = VREF), driven through 2 kohm as the integrator OTA's output would be. d per 4 ns cycle n: -10 mV (n = 0, sets Qk = 0), then +2 -2 +2 -2 +1 -1 +1 -1 mV (n = 1..8), so Qk must toggle every cycle. CKC: 80 ps edges through 200 ohm, high 2.6 ns of each 4 ns, rising at 1 + 4n ns; VINT steps 1 ns before CKC rises. Qk is read at 4n + 3.9 ns (CKC low: the SR latch must hold it). Each Q is loaded with a select-driver-sized inverter (about 3 fF). Printed per k: ok_k (correct decisions of 8), t2_k / t1_k (worst time in ps from CKC at VDDA/2 to Qk settled at 90 % of its swing, +-2 mV / +-1 mV cycles), kick_k (peak VINT excursion in mV from its source value, during the cycles); then power, ladder current (from one unit rppd at the same corner), LSB and VREF / VDDA. The PD current is in flash_pd.sp (an op here can land on the SR latches' metastable point and read their shoot-through).

## benches/blocks/flash_offset.sp

gt_flash block bench: input-referred offset of each comparator (run with MISMATCH=1 and a few SEEDs). For each k, VINT = Tk + d (T4 = VREF) through 2 kohm, d a staircase from -12 mV up in 1.5 mV steps, one step per 4 ns CKC cycle (CKC rising at 1 + 4n ns, VINT steps at 4n ns). os_k is the midpoint between the last step that gave Qk = 0 and the first that gave Qk = 1 (read at 4n + 3.9 ns, CKC low); os_k = 99 if Qk never went to 1 and -99 if it was 1 from the first step. Printed: os_1 .. os_7 in mV and their rms. The deck also prints the ladder taps from its operating point (`taps_v = T1 .. T7`, in V) and writes each comparator's staircase run to flash_kK.txt (wrdata with a header: v(vdda), v(vint), v(vint_s), v(ckc), v(q1)..v(q7)), from which gtmeas.flash reads the kickback for the model bench.

## benches/blocks/flash_pd.sp

gt_flash block bench: supply current in PD. Three CKC pulses with VINT near VREF set the SR latches to known states (an op alone can sit on a latch's metastable point); then PD rises at 14 ns with CKC held low, as gt_pfdcp gates it under PD. pd_na is the mean VDDA current over 200..300 ns, as in the core pd bench: the nodes held only by leakage (VDDI, the comparator tails) are still moving at 40 ns. Q outputs loaded with a select-driver-sized inverter.

## benches/blocks/noise_pump.sp, noise_flash.sp, noise_dline.sp and gtmeas.noise (make noise)

The loop's noise as an estimate from .noise at tt on the schematics, outside CI. ngspice has no
periodic noise analysis and its devices are silent in transient, so each block's noise is taken
at the operating point it holds while it matters and the clocking is applied afterwards, in
gtmeas.noise, as a window on each spectrum (1 kHz to 100 GHz; slower noise is left out).
noise_pump.sp feeds gt_pfdcp from gt_bias on its own supply, with the flash as its load. With
UP and DN low the integrator is closed at DC by a 1 GH inductor and VINT's noise is the OTA's
(pump_noise_idle). With UP or DN held, VG and VINT are held at VREF's level by one source, the
inductor's path is opened, and a 0 V source with a current-controlled probe reads the pump's
current noise into VG (pump_inoise_up, pump_inoise_dn; the DC currents are printed, 42.1 and
42.7 uA at tt). noise_flash.sp gives each comparator's preamp noise referred to its input.
noise_dline.sp holds each of the 32 inverters that an edge passes at its switching point
(code 4) and prints the slew of each node from a transient; pfdcp_timing.sp gives the PFD's
reset pulse. gtmeas.noise then takes: the pump charge that each current's noise lets through
48 pulses of the reset pulse plus the largest code step (a bound on both pumps' on time),
integrated against the pulse window and the frame's comb; VINT's change over a frame from the
OTA and the comparators' noise, which the loop shapes as the quantiser's error, so only the
change between a frame's first and last decision remains; and each inverter's noise over its
slew, summed over both paths, which averages over the frame as the skew does. Figures are in
ps of one frame's reading, rms.

## benches/blocks/pfdcp_decide.sp

gt_pfdcp with gt_flash, fed by gt_bias: how far VINT is from its settled value when the flash decides. CK1 comes as the line's CLK1 receiver gives it (0.1 ns after CLK1, 2.9 ns high), A7 2.15 ns after CLK1 (the line's latency at slow_cold and code 7, plus the largest skew) and B7 after A7 by the cycle's skew, all through 200 ohm. After four cycles in INT_RST the skews are -200, +200, -200, +200, -100, +100, +50, -50, -200 and +200 ps. The selects S1..S7 change 0.15 ns after each later edge, one code a cycle against the skew as the loop moves them, so the code injection adds to the pump's step (up to 3 LSB a cycle). The deck runs twice: once with CKC clocking the flash, and once with the flash held in reset, which gives VINT free of kickback. Each cycle's decision is the CKC edge of the cycle after it. Figures (worst of the ten cycles): decision_error_lsb is VINT at that CKC edge minus the free VINT 50 ps before the next cycle's first edge, in LSB; ckc_after_ck1_ps and q_after_ck1_ps time CKC and Q4 from CK1; vint_settle_ps is the time from the later edge after which the free VINT stays within 0.1 LSB, and settle_margin_ps how long before CKC that is. Since f8e1c8c the pump's DC bleed ramps VINT down between pulses, so the settled value is the line through the free VINT at the reference time and 400 ps before it, and both the decision error and the settling time are read against that line. Run it with tools/gtsim; it is a design bench, not in CI.

## benches/blocks/pfdcp_gain.sp

gt_pfdcp block bench (sign-off bench pumpgain, row pump_match): the pump's UP and DN gains and its charge at zero skew. gt_bias feeds IB_CP and IB_OTA from its own supply, IB_DL ends in a copy of the delay line's diode, and the flash is the load on a third supply. A7 rises every 4 ns, 3 ns high, 80 ps edges through 200 ohm, with the core's wire loads on A7, B7, VINT, VREF and CKC. The deck is written by tools/pfdcp_gain_deck.py. INT_RST is released at 81.5 ns, after the bias has started, and six zero-skew cycles follow. B7 is then moved by s = t(B7) - t(A7) for one cycle at a time, with s = +30, -30, +60, -60, +90, -90 ps (since f8e1c8c; +-50, +-100 and +-200 ps before), inside the loop's residues of about one code step, where the pump of design review S1 works through the sink for both signs, at three VINT levels: VREF, about +4 LSB and about -4 LSB. Before every step INT_RST re-centres VINT for one cycle (it rises 0.45 ns after an A7 edge and falls 0.45 ns after the next, inside a both-high window), one zero-skew cycle follows, and for the high and low levels two +-200 ps steps and a zero-skew cycle walk VINT there; the step is then followed by three zero-skew cycles. gtmeas.pump leaves out every cycle whose sample, or the sample before it, is taken in INT_RST or across an INT_RST edge, and the walks, tagged 0. A tag source names each cycle's level. gtmeas.pump reads pfdcp_gain.txt and takes the voltage across Cint (VINT - VG) 2.8 ns after each A7 edge, so the reference's slow moves stay out. A step's charge is the change over its own cycle and its three zero-skew cycles, because the dump node and the bias recover over a few cycles. At each level the UP gain is the slope of that charge against s over the three positive steps and the DN gain over the three negative ones, each with its own intercept. Figures: up_gain_mv_per_ps and down_gain_mv_per_ps (mid level), up_gain_LEVEL_mv_per_ps, down_gain_LEVEL_mv_per_ps and gain_mismatch_LEVEL_pct for mid, high and low, gain_mismatch_pct (the level value of largest magnitude, signed, judged by pump_match at +-1 %), zero_step_mv (the Cint step of a zero-skew cycle before the first level) and zero_charge_ps (that step over the mean mid-level gain), and pfdcp_power_uw. The re-centring keeps each level within the drift of at most eight cycles of zero-skew charge; before it, the levels were walked once for all six steps, and at slow_cold and fast_hot the zero-skew charge of 6 to 8 mV a cycle put the high and low levels 170 to 550 mV from their intended +-4 LSB (doc/failures.md).

The deck writes pfdcp_gain.txt (ngspice wrdata with a header) with the columns v(vdda), v(a7),
v(b7), v(intrst), v(tag) and vcint, the voltage across Cint. Every cycle starts on a rising
edge of A7, and its skew is s = t(B7 rise) - t(A7 rise), so s > 0 means A7 leads and the pump
moves VINT up. A cycle's step is vcint 2.8 ns after its own A7 edge minus the same sample of
the cycle before, both taken before the falling edges, when the integrator has settled. The
tag, read at the A7 edge, names the level of the cycle:

| tag | cycle |
|---|---|
| 1 | mid level (VREF) |
| 2 | high level (about +4 LSB) |
| 3 | low level (about -4 LSB) |
| 0 | left out of the fit (the walks between levels) |

Because each group has its own intercept, a constant drift per cycle cancels out of both
gains, and the mismatch at a level is

    gain_mismatch_pct = 100 * (up - dn) / ((up + dn) / 2)

The zero-skew step is the mean step of the zero-skew cycles before the first level, and
zero_charge_ps divides it by the mid level's mean gain, which gives the skew that would carry
the same charge. The fit refuses a cycle with 5 ps <= |s| < 20 ps, an A7 edge without exactly
one B7 edge within 1 ns, a level with fewer than three skews on a side, and a step with fewer
than two zero-skew cycles after it. You can rerun the fit on a run folder with
`python3 -m gtmeas.pump [RUN_DIR]` (default $SIGNOFF_DIR). It prints `name = number` lines and
exits non-zero on bad input.

## benches/blocks/pfdcp_settle.sp

gt_pfdcp block bench: CP pulses into the integrator; VG excursion, VINT at CKC, DUMP, CKC delay, power. CK1 rises 0.9 ns before each A7 edge, as the line gives it at tt. A7, B7: 250 MHz, 3 ns high (stretched), 80 ps edges through 200 ohm. Cycles 1-5 (A7 rising at 1, 5, .. 17 ns): A7 leads by 100 ps (UP, VINT steps up about 1 LSB a cycle); cycles 6-14 (21 .. 53 ns): B7 leads by 100 ps (DN). INT_RST is released at 3.5 ns (both-high window). The flash is the load and gives VREF; it has its own supply, and gt_bias, which feeds IB_CP and IB_OTA (IB_DL into a copy of the delay line's diode), has another, so the supply current read here is gt_pfdcp's alone. Figures: vg_min_mv / vg_max_mv = VG - VREF extremes over the run after release; vint_err_ckc_mv = VINT at the CKC rising edge minus VINT 0.4 ns later, before the cycle's own pump edges, worst of cycles 3, 5, 8 and 12 (one UP, one DN each side); ckc_delay_ps from CK1; dump_dev_mv = DUMP - VREF at the end; dvint_up/dn_mv per cycle.

## benches/blocks/pfdcp_timing.sp

gt_pfdcp block bench: PFD and CKC timing at +-100 ps skew and at zero skew. A7, B7: 250 MHz, 3 ns high, 80 ps edges through 200 ohm; CK1 0.9 ns before A7. INT_RST released at 1.5 ns (both high). Cycle 2 (A7 at 5 ns): A7 leads by 100 ps (UP); cycle 3 (9 ns): B7 leads by 100 ps (DN); cycle 4 (13 ns): no skew. Figures: up_delay_ps = A7 -> UP (cycle 2), dn_delay_ps = B7 -> DN (cycle 3), reset_ps = width of the later pulse (the PFD reset: later edge to both off), cp_done_ps = later edge -> UP and DN both off, ckc_delay_ps = CK1 -> CKC, ckc_margin_ps = first A7 or B7 edge of the cycle minus CKC (the flash must have taken VINT before the pump starts), worst of cycles 2, 3 and 4 each. The flash is the load on its own supply. IB_CP and IB_OTA come from gt_bias on a third supply, with IB_DL into a copy of the delay line's diode.

## benches/blocks/pfdcp_wake.sp

gt_pfdcp block bench: wake with the PFD state set wrong, +100 ps skew (A7 leads B7). A7, B7: 250 MHz, 3 ns high (stretched), 80 ps edges through 200 ohm, B7 100 ps after A7. INT_RST is released at 10.95 ns, while A7 is high and B7 still low: a PFD without the both-high release would pair B7's edge of that cycle with A7's next one (DN for 3.9 ns). The DN latch starts set (.ic). B7 reaches the PFD through the pump's offset delay (B7D, since f8e1c8c), so a settled cycle's UP - DN is the skew plus that delay and the PFD's own edge offsets: first_up_minus_dn_ps (row pfd_wake_pairing) is the first cycle's UP - DN less the third cycle's, plus the applied 100 ps, which reads 100 ps when the first cycle pairs the edges as a settled one does; offset_delay_ps (B7 to B7D on the first edge) and up_minus_dn_ps (the third cycle) are printed beside it. The flash is the load and gives VREF; it has its own supply so the supply current read here is gt_pfdcp's alone. IB_CP and IB_OTA come from gt_bias on a third supply (started from the operating point), with IB_DL into a copy of the delay line's diode.

## benches/cal.sp

cal: gt_dline, gt_osc and gt_bias in one ngspice run, so that the direct delays and the
oscillator periods see one mismatch draw. The deck's control section runs 24 settings one after
another. For each one it sets the parameters code (D), osc and cpath with alterparam, reloads the
circuit with reset, which keeps the run's mismatch draw, and runs a transient from that
setting's own operating point. No select or path change happens inside a transient, so the
starve bias is not kicked while a setting is measured.

| setting | file | CALS | Q | CSEL | CPATH | OSC_EN | transient |
|---|---|---|---|---|---|---|---|
| direct D = 0..7 | directD.txt | 0 | thermometer D | low | 0 | low | 27.5 ns, seven CLK1 edges |
| Pa(D), D = 0..7 | paD.txt | 1 | all high | cells 1..D | 0 | rises at 0.5 ns | see below |
| Pb(D), D = 0..7 | pbD.txt | 1 | all high | cells 1..D | 1 | rises at 0.5 ns | see below |

CLK1 and CLK2 run at 250 MHz in every setting, with the same edge time, 80 ps edges through
200 ohm, the first rising edge at 0.5 ns. Q, CSEL, CALS, CPATH, OSC_EN and PD come from sources
through 200 ohm, as the logic's output drivers. IB_DL comes from gt_bias, and IB_CP and IB_OTA
end in a diode NMOS each, as the real loads. A7 and B7 are loaded as in the core: gt_osc's own
inputs, the PFD input devices of gt_pfdcp as three inverters of their sizes (6.7 um of gate on
each) and the 8 fF wire. The oscillator settings run in the order Pa(0..7), Pb(0..7). Pa(0)
lasts 62 ns, long enough for 16 laps of a loop of 3 ns (Pa(0) is 2.79 ns at slow_cold), and
every later one lasts 0.5 ns plus 21 periods of the one before, measured on OSC_IN (the deck's lap_start and lap_end
lines). The oscillator settings use trapezoidal integration, reltol 1e-4 and a 10 ps step cap,
with KLU. The direct settings use a 5 ps cap and half the tolerances (reltol 5e-5, abstol
0.5 pA, vntol 0.5 uV, chgtol 5e-15 C), set after each reset, because the 10 ps cap read the sum
0.5 ps short at tt.

gtmeas.cal reads the 24 files (ngspice wrdata, one time column, a header of vector names:
v(vdda), v(a7), v(b7), v(clk1), v(osc_en), and in the direct files v(xdl.rx1) and v(xdl.rx2)).
Run it as `python3 -m gtmeas.cal RUN_DIR`, or with no argument under signoff ($SIGNOFF_DIR).
It prints `name = number` lines and exits 1 on a missing file, setting or column, a garbled
line, a stopped loop or too few edges or laps. Crossings are taken at VDDA/2.

| figure | definition |
|---|---|
| deltaD_ps | Delta(D) = t(A7 rise) - t(B7 rise), mean over the CLK1 edges after the first three (four edges), each answered within its own cycle |
| laps_paD, laps_pbD | laps measured, after the first two laps from OSC_EN, as an even count (the period alternates by a few ps from lap to lap, which the logic's count of 16 * 2^14 laps averages out); at least 16 are needed |
| paD_ps, pbD_ps | mean loop period over those laps, from A7 (Pa) or B7 (Pb); a loop whose last edge is more than 3 periods before the end has stopped and prints no period |
| dK | d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)], with R(P) = floor(16 * 2^14 * P / 10 ns), the count the logic makes with REFCLK at 100 MHz |
| shareK_err_pct | 100 * ((d_k / sum d) / ((Delta(k) - Delta(k-1)) / (Delta(7) - Delta(0))) - 1) |
| sum_ps | (Delta(7) - Delta(0)) / 2 |
| rxK_high_ns, rx_high_ns | longest high phase of receiver K's output over the direct settings, from the pulses that rise from the fourth CLK1 edge on; rx_high_ns is the longer of the two |

The tdc and wake benches run the same deck with its direct settings turned off (`let direct = 0`,
gtmeas.corerun.oscillator_deck), so their calibration costs the 16 oscillator settings alone.
The tdc bench runs the direct settings on their own beside its whole-core runs
(`let oscillator = 0`, gtmeas.corerun.direct_deck) for the model's parameters.
Their registers d1..d7 come from those settings. The wake bench's code levels come from the
running sum of the d_k in ps (gtmeas.cal.oscillator_delta), which differs from the direct
Delta(D) by a constant and by the share errors, and its levels do not depend on a constant.

## benches/model.py

model bench: the real-number model (model/gt_model.sv) with its parameters from block runs at the bench's corner and sample, then its linearity sweep. One command run per corner and sample (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR). Three ngspice runs start in parallel, one process each, and the bench exits non-zero if any fails:

| run | deck | parameters |
|---|---|---|
| cal | benches/cal.sp as it is (direct and oscillator settings) | delta0_ps .. delta7_ps, pa0_ps .. pb7_ps, and the registers d1..d7 as the logic counts them (gtmeas.cal) |
| pump | benches/blocks/pfdcp_gain.sp | kup_LEVEL_ua, kdn_LEVEL_ua, level_LEVEL_mv, q0_mv, leak_ff (gtmeas.pump and the bench) |
| flash | benches/blocks/flash_offset.sp | thr1_mv .. thr7_mv, os1_mv .. os7_mv, kick0_mv .. kick7_mv (gtmeas.flash) |

The gains are the pump bench's slopes in mV per ps across Cint, times Cint, so they are charges per ps (1 uA is 1 aC per ps). Cint (cint_ff) and the code-injection step (inj_mv, VDDA times Cinj/Cint) come from the drawn sizes of the two cap_cmim in gt_pfdcp at the kit's typical area and perimeter capacitance. Only their ratio and the product of gain and Cint reach the model, and the ratio moves by 0.6 % at 0.9 times the area. Each level is the mean VINT of its cycles less VREF, which is VINT while INT_RST holds it. q0_mv is the pump bench's zero-skew step before the first level. For each level the bench fits the UP and the DN steps with their own intercepts, and the mean intercept over the four cycles of a step group is that level's zero-skew charge (printed as zero_low_mv, zero_mid_mv, zero_high_mv). leak_ff is the slope of that charge against VINT between the low and high levels, times Cint. thrK_mv is tap K less tap 4 (VREF), and osK_mv the comparator's offset from flash_offset.sp (1.5 mV steps). The kickback is the charge that the flash draws from VINT's 2 kohm source over each cycle. In the run of comparator K a least-squares fit of that charge against the cycle number and the decided code gives the step from code K - 1 to code K, so the source's slow drift stays out. kickC_mv is that charge over Cint, less its mean over the eight codes, whose common part is already in q0. The bench writes all of them to gt_model.params in its run folder.

The sweep (benches/model_sweep.sv, Icarus) wakes the model as the logic does (PD release, 32 cycles of INT_RST, 17 dropped samples), then steps the skew from -200 to +200 ps in 1 ps steps. Each skew settles for 96 cycles and is then read over 64 frames of 48 cycles (about 0.06 ps of frame residue). The frame file model_sweep.txt has three comment lines and one line a frame: skew_ps, frame, n1..n7 (the cycles of the frame with Q[k] high, sampled at CLK1 rises). gtmeas.model turns it into figures:

| figure | definition |
|---|---|
| inl_cal_ps | largest deviation of the corrected reading from its least-squares line over the skews, the reading being WORD = 2 sum d_k n_k - N sum d_k over all N cycles of a skew, in ps WORD * Tref / (2 * 16 * 2^14 * N) |
| inl_raw_ps | the same for the raw count, with every cell taken as the mean of the seven registers |
| reversals | steps where the corrected reading falls as the skew rises |
| inl_cal_at_ps, inl_raw_at_ps | the skews of those largest deviations |

The bench also prints sum_ps, gain_mismatch_pct, q0_mv, leak_ff, the zero-skew charges of the three levels, d1..d7, and the CPU minutes of each part (cpu_cal_min, cpu_pump_min, cpu_flash_min, cpu_sweep_min, from each child process's own rusage). You can rerun the arithmetic on a frame file with `python3 -m gtmeas.model FILE d1,..,d7`, which exits non-zero on any fault in the file.

The model reads its parameters from the file named by the plusarg `+gt_params=FILE`, one `name value` pair a line, with `#` comments. A missing, unknown or unparsed name stops it with $fatal. Voltages are VINT - VREF in mV, charges are steps across Cint in mV, times in ps:

| name | meaning |
|---|---|
| cint_ff | integrating capacitor |
| inj_mv | VINT step down for each select that rises |
| q0_mv, leak_ff | zero-skew step per cycle at VREF, and the charge per mV of VINT per cycle |
| level_low_mv, level_mid_mv, level_high_mv | VINT levels at which the gains were measured |
| kup_LEVEL_ua, kdn_LEVEL_ua | charge per ps of UP and DN pulse at each level, linear between levels and held outside them |
| thr1_mv .. thr7_mv, os1_mv .. os7_mv | ladder taps from VREF and comparator offsets |
| kick0_mv .. kick7_mv | VINT step of a decision at each code |
| delta0_ps .. delta7_ps | direct t(A7) - t(B7) at zero skew, thermometer code D |
| pa0_ps .. pa7_ps, pb0_ps .. pb7_ps | oscillator periods of the calibration settings |
| q_delay_ps | Q change after CLK1 rises (1500) |
| osc_stop | 1 stops the oscillator (watchdog case) |

In each CLK1 cycle the model decides on VINT (the flash with its taps and offsets), adds the decision's kickback, applies the pump for the selects of this cycle (Delta t = T - Delta(selects), UP or DN gain at the present VINT), the zero-skew charge and the leak, and then latches the new selects, which step VINT down by inj_mv for each select that rises. Delta of a code with a bubble adds the code steps of the cells that are set. INT_RST holds VINT at VREF while the decisions go on, PD clears Q and VINT, and under CALS Q takes CSEL and the integrator rests. tests/cases/model/nominal.params is a matched, offset-free set at tt for the logic bench and the tests.

## benches/osc.sp

gt_osc bench: the oscillator looped through a stand-in path, prescaler ratio after about 40 laps. It runs on the block alone (signoff/gt_osc.toml), so the line is replaced by eight inverters each loaded with a 1.5 um MIM and a buffer onto A7, with 4 fF on OSC_IN and 8 fF on A7. The path must be about as slow as the line at code 0, because a short loop lets the extracted block's pulse die (doc/failures.md). CPATH = 0, PD = 0 and B7 low through 200 ohm; OSC_EN rises at 2 ns. Figures: lap_ps, the mean of 8 laps after the second OSC_DIV rising edge, and div_ratio, the OSC_DIV period between its second and third rising edges over lap_ps (the row holds it to 16 +- 0.2).

## layout/gt_osc.tcl, layout/gt_dline.tcl

Not benches: `make layout` runs each in Magic in batch. A block's script holds only its slot list and grid; the procedures are in layout/common.tcl. It reads the block's netlist in build/sch for the devices and places them by the slot list: pMOS above the wiring channel, nMOS below, capacitors and rppd resistors under the VSSA rail. A pMOS and an nMOS that can't share a slot take one each. Vertical wires are metal3 columns, horizontal ones metal2 tracks in the channel. The nets a script lists in quiet (the bias lines of gt_dline) run on metal4 tracks over the nMOS row, and those in spaced keep a blank track beside them. The GDS, the .mag views and Magic's extracted netlist are written into build/layout, and Magic's own DRC count is printed (0). layout/extblock.py then adds the EXTBlock layer (111/0) over each rppd, which Magic leaves out of the GDS. Sign-off DRC, LVS and extraction are those of signoff/gt_osc.toml and signoff/gt_dline.toml.

## benches/pd.sp

gigtick pd bench: the whole analog core in power-down with every clock running. PD high from the start; CLK1 and CLK2 toggle at 250 MHz (80 ps edges through 200 ohm, CLK2 100 ps late). The logic is clock-gated in PD and holds its outputs at their PD values (INT_RST high, CALS, CPATH, CSEL and OSC_EN low); sources at those levels through 200 ohm stand for its output drivers. idd_na is the mean VDDA current over the last 100 ns of a 300 ns transient, after the latches have settled (an operating point is not trusted for this).

## benches/tdc_core.sp

gigtick tdc core run: the whole analog core with the conversion logic co-simulated. Body of one run of the tdc and wake benches (benches/tdc.py and benches/wake.py fill the fields SKEW, STOP, PD, PFROM and SIMARGS: the .vvp and the d_k registers from the calibration run at this corner). CLK1 and CLK2 at 250 MHz, 80 ps edges through 200 ohm, CLK2 SKEW later than CLK1 at the macro pins. The logic's outputs (INT_RST, CALS, CSEL1..CSEL7, CPATH, OSC_EN) reach the core with 80 ps edges through 200 ohm, as the other controls do (benches/cosim/gt_conv_cosim.spice). Each run starts from the whole core's operating point, which KLU finds at every corner, so the bias is already up when the first clock edge comes. In the tdc runs PD is low from the start; in the wake runs it is high, so the operating point is the core in PD, and it is released after 20 ns. The logic runs its wake sequence (INT_RST, then 17 dropped samples) and frames follow back to back; it writes each word to gt_frames.txt, and the deck writes the code and CLK1 to core.txt. Integration is trapezoidal at reltol 1e-3, the loosest reltol that leaves the tdc rows at slow_cold unchanged (doc/runs.md).

## benches/cosim/cosim_selftest.sp

cosim_selftest: gt_conv co-simulated with no transistors (first line dropped by tools/gtsim). Proves the d_cosim harness end to end: CLK1 at 250 MHz and a fixed code 5 of 7 (Q1..Q5 = 1) from sources; unequal d_k 2400, 2450, .., 2700 by plusargs, so that a swapped bit order shows: expected RAW = 5 * 48 = 240 and WORD = 48 * (2 * 12500 - 17850) = 343200 (reversed order would give 391200). A PD pulse at 1.0 .. 1.1 us restarts the wake sequence; the words after it must still use the loaded d_k. Check: make cosim-selftest (mk/logic.mk). Run folder build/dev/NAME: the .vvp is at ../../cosim from there.

## benches/stab.py

stab bench: the phase margin of each feedback amplifier, by breaking its loop at a gate in an
.ac run (command bench, one run per loop and operating point). The integrator OTA of gt_pfdcp
is broken at the gate of XMOTA_INN at VINT = VREF - 4.5 LSB, VREF and VREF + 4.5 LSB, and the
V/R converter of gt_bias at the gate of XMVR_P. pm_deg is printed once per amplifier, at its
worst operating point.

gtmeas.stab copies the cell's subckt under a new name with the gate of the named device cut
from its net and a series AC source, VSTAB_INJ, inserted. The driver side keeps the old net
name and the gate side becomes the node STAB_X. With VSTAB_INJ from STAB_X (+) to the driver
net (-), the loop gain is

    T = -v(driver side) / v(gate side)

This is Middlebrook's voltage injection. At a gate the load is a capacitance much smaller than
the driver's, so the injection error is small. The phase margin is 180 deg plus the phase of T
at the first crossing of |T| = 1, with the phase unwrapped from DC, where T is positive for
negative feedback.

## benches/tdc.py

tdc bench: the whole converter on transistors, self-calibrated, read through its logic. One command run per corner (signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR): 1. the oscillator settings of the cal deck (benches/cal.sp: dline + osc + bias) at this corner; their periods become the registers d_k, counted as the logic counts them (gtmeas.cal); 2. three whole-core runs (benches/tdc_core.sp) at -150, 0 and +150 ps, in parallel, one ngspice process each, from the core's operating point, with the conversion logic co-simulated (d_cosim, Icarus) and its d_k loaded from step 1. The logic is the build with a 4-cycle wake hold (build/cosim/gt_conv_cosim_hold4.vvp), because the product's 30 cycles wait for a bias that is already up at the operating point. The first frame then starts at 98 ns and its word leaves at 306 ns; the skew runs stop at 314 ns and the zero-skew run, with 4 frames, at 890 ns; 3. the logic's words (gt_frames.txt of each run) give err_m150_ps and err_p150_ps over one frame each, after subtracting offset_ps, the mean of 4 frames at zero skew (gtmeas.tdc); power_mw is the mean VDDA power of the zero-skew run while converting. Exits non-zero when any simulation or measurement fails. The bench also prints code_span_m150, code_span_zero and code_span_p150, the largest spread of the codes sampled in a frame it reads (at most 1 for a settled loop).

While the three whole-core runs go, the bench starts the model's other block runs at the same corner and sample, one ngspice process each, so the bench takes no longer:

| run | deck | gives the model |
|---|---|---|
| cal_direct | benches/cal.sp with its oscillator settings turned off (`let oscillator = 0`, gtmeas.corerun.direct_deck) | delta0_ps .. delta7_ps |
| pump | benches/blocks/pfdcp_gain.sp | gains, levels, q0_mv, leak_ff |
| flash | benches/blocks/flash_offset.sp | taps, offsets, kickback |

The periods pa0_ps .. pb7_ps come from the oscillator settings of step 1, which the bench has already run. gtmeas.modelrun.parameters builds gt_model.params in the run folder from the two cal folders, the pump and the flash folders, as the model bench builds it from its single cal run. The model (model/gt_model.sv) then runs from the logic's wake at -150, 0 and +150 ps and reads the same frames as the transistor runs, and gtmeas.agree gives model minus transistors, both through the transistor runs' registers:

| figure | definition |
|---|---|
| agree_m150_ps | model minus transistor reading of the first settled frame at -150 ps |
| agree_0_ps | the same over the 4 zero-skew frames |
| agree_p150_ps | the same over the first settled frame at +150 ps |

The model stops with $fatal when the pump's VINT levels do not rise low < mid < high. The pump bench gave such levels at slow_cold and fast_hot before it re-centred VINT before every step (91ef324, design review S1); it gives them in order at all three corners now. The bench then says so on stderr with the three levels, leaves the three agree figures out and still prints every other figure and exits 0, because the block runs themselves succeeded and only the model's domain is exceeded. Signoff fails the agree rows there for a missing figure. A failed block run, a missing or garbled block result, or any other model failure makes the bench exit non-zero, as a failed core run does. The bench reports each block run's CPU minutes on stderr (`tdc: pump run done, N CPU-minutes`). You can rerun the comparison on a finished run folder with `python3 -m gtmeas.agree FOLDER FOLDER/gt_model.params OUT`.

benches/cosim/gt_conv_cosim.sv writes each run's frame file, gt_frames.txt, into the run
folder. Three comment lines (`# gt_conv frames`, `# dk d1 .. d7` with the loaded registers, and
the column names) are followed by one line per word, or per fall of VALID:

| column | meaning |
|---|---|
| t_ps | CLK1 rise before the word, ps |
| start_ps | first sample of the word's frame, ps (0 on a fall of VALID) |
| valid | VALID |
| frame | FRAME, which toggles with every new word |
| raw | RAW, the sum of the frame's 48 codes |
| word | WORD, the corrected reading |

A word counts periods of REFCLK (Tref = 10 ns) over 16 * 2^14 oscillator periods, summed over
a 48-cycle frame with each d_k about twice its cell delay, so

    skew = WORD * Tref / (2 * 16 * 2^14 * 48)

The offset is the mean of 4 settled valid frames of the 0 ps run. The runs at -150 and +150 ps
give the error of their first valid frame after that offset is subtracted. Over more frames
(`--skew-frames`) the worst error is reported, the one of largest magnitude with its sign. You
can read frame files by hand:

    python3 -m gtmeas.tdc measure --m150 F --zero F --p150 F [--dk d1,..,d7] [--frames 4]
    python3 -m gtmeas.tdc check F --raw 240 --word 343200 --frames 5 [--dk d1,..,d7]

Both print `name = value` figures and exit non-zero on any fault in the files. The check form
is the harness self-test of benches/cosim/cosim_selftest.sp.

## benches/wake.py

wake bench: PD release to the first valid code, whole core, wake sequence co-simulated. One command run per corner (the row is at slow_cold). The oscillator settings of the cal deck at this corner give the registers and, from their running sum, the code levels Delta(0..7). Two whole-core runs at +150 and -150 ps follow in parallel, each from the core's operating point in PD, with PD released at 20 ns and the product's wake sequence (WAKE_HOLD 30) co-simulated. The two code levels of a settled loop at each skew come from Delta(D) at the skew less the loop's static offset, which is minus the mean of the two runs' readings (the mean of Delta(code) over each run's last 32 codes). wake_ns is the later of the two runs' first codes from which 16 codes in a row stay on those levels. A run that never settles gives its run length after release, a lower bound, with a note.

Each run writes core.txt with ngspice wrdata (one time column, vector names in the header):
v(clk1), v(vint), v(vref), v(q1)..v(q7) and v(int_rst). The logic samples the code on each
CLK1 rising edge, and gtmeas.wake reads it the same way:

    code[n] = number of Q1..Q7 above VDDA/2 just before CLK1 rising edge n
    levels  = (c, c + 1), c = max{D : Delta(D) < T - offset}
    offset  = -(r(+T) + r(-T)) / 2, r the mean of Delta(code) over a run's last 32 codes
    wake    = t(edge n0) - t(PD release)

Here Delta(D) is the running sum of d_1..d_D in ps, which stands for the direct delays
t(A7) - t(B7) of the same corner up to a constant that the offset takes out, and UP while
Delta(code) < T raises the code. n0 is the first edge with INT_RST low from which 16
codes in a row stay on the two levels. You can read one run by hand with
`python3 -m gtmeas.wake CORE_TXT T_PS T_RELEASE_NS DELTA0_PS,..,DELTA7_PS`, which prints the
lower level and wake_ns. Note that it takes the levels at T_PS itself, so you give it the skew
less the offset.

## benches/rtl.py

The rtl bench builds the logic (rtl/gt_conv.sv, rtl/gt_cal.sv, rtl/gigtick_logic.sv) in Icarus
twice. tests/test_logic.sv runs it around model/gt_model.sv with
tests/cases/model/nominal.params and the full 2^14-period window, through a calibration, its
handover, PD in a frame and in a window, a stopped oscillator, RST_N and readings at +100,
-150 and +150 ps, and prints `failures = N` with each failed check by name.
tests/test_logic_reset.sv counts the output bits that are ever x or z after RST_N is asserted
and prints `unknown_outputs = N`. The bench prints both figures once (no corner) and exits
non-zero on a failed build or run, a time-out or a missing or repeated figure.

## benches/flow.py

flow bench: the logic through the stock ORFS flow of the kit's ihp-sg13g2 platform, then timed
routed in OpenSTA. It runs flow/run.sh, which starts ORFS from `$FLOW_HOME` with the project's
own design configuration (flow/config.mk, flow/constraint.sdc) and a work folder of
build/flow, so the installed flow is only read. The top is gigtick_logic where
rtl/gigtick_logic.sv exists and gt_conv until then (GT_TOP overrides it). The flow repairs at the
slow and fast Liberty together (CORNERS) with 2 threads. After routing, `sta` reads the routed
netlist, the flow's SPEF and flow/constraint.sdc once for each Liberty corner, one corner a
session, with propagated clocks (flow/sta.tcl). The SDC sets the 5 % derate, early and late, on
cells and nets, and puts CLK1 (4 ns), REFCLK (10 ns) and OSC_DIV (10 ns) in asynchronous clock
groups. In the routed STA the outputs of the PD clock gates also carry their own generated
clocks (CLK1_GATED, REFCLK_GATED), in their masters' groups. Inputs from the analog core (Q) and
the macro outputs have 40 % of the CLK1 period outside the block, the controls to the core
1 ns, and the asynchronous inputs (RST_N, PD, CAL_START) and CAL_DONE a bound of one CLK1
period with no hold check.

| figure | meaning |
|---|---|
| setup_slow_ns, hold_slow_ns | worst setup and hold slack, slow_1p08V_125C, recovery and removal included |
| setup_fast_ns, hold_fast_ns | the same at fast_1p32V_m40C |
| route_violations | violations left after detailed routing (the route stage's metrics) |
| area_um2 | core area of the routed block |
| cell_area_um2 | standard-cell area, fill excluded |
| leak_pd_slow_na, leak_pd_fast_na, leak_pd_typ_na | VDDD leakage with PD high, Liberty estimate at 1.08, 1.32 and 1.20 V |
| cpu_min | CPU time of the flow and the timing runs |

The leakage is the Total row of `report_power` with PD held high and no switching, divided by
the Liberty supply. It is an estimate from the Liberty's state-dependent leakage at each
library's own temperature (125, -40 and 25 C); there is no library at 85 C. The bench exits
non-zero when the flow or `sta` fails, or when a report is missing or has an unread line
(gtmeas.flow). `python3 -m gtmeas.flow build/flow` reads a finished run again.

## Measurement code

gtmeas/ngspice.py runs ngspice for the tdc and wake benches (through gtmeas.corerun), one run
to a folder and one thread to a run, and writes the .spiceinit that gtmeas.stab uses for its
own runs too. The deck of a run is a title, the corner header and the cells' netlist that
signoff hands the bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and then the bench body. The kit's
OSDI models are loaded through the folder's own .spiceinit. A run that exits non-zero or logs
an error, an abort or a timestep too small fails. The same module reads wrdata files for
gtmeas.cal and gtmeas.pump, and refuses a missing file or column, a garbled or non-finite line
and a time that does not rise.

gtmeas/crossings.py turns the logs of `make crossings` into build/crossings/results.txt,
judging every echoed `name = number` figure against its block's budget.

## Integration settings of the cal and tdc_core decks

The cal deck runs trapezoidal integration with a 10 ps step cap, which at slow_cold gives the
periods and the direct Delta of gear with a 5 ps cap (within 0.3 ps) for the CPU time of gear
with a 10 ps cap. It uses KLU because the default sparse solver's operating point fails at
slow_cold (NaN in the prescaler), and the deck has no .noise analysis, which KLU breaks. The
tdc_core deck uses trapezoidal integration at reltol 1e-3, because gear at 1e-4 costs 2.5 times
the CPU, and keeps reltol at 1e-3 because a looser one moves the slow_cold frames. KLU finds
the whole core's operating point at every corner (doc/failures.md).

## Test cases of the measurement code

tests/test_cal.py: tests/cases/cal_synth/ is a synthetic run written by tests/cases/make_cal_synth.py (20 ps linear edges, VDDA 1.2 V): settled Delta(D) = 100 D - 30 ps, Pa(D) = 1000 + 40 D ps and Pb(D) = 1000 + 60 (7 - D) ps, so sum_ps = 350, every code step is 1/7 of the span, and each d_k is 2621 or 2622 counts (16 * 2^14 * 100 ps / 10 ns = 2621.44). The first three CLK1 edges of each direct setting read 60, 20 and 8 ps more, and the first two laps of each loop are 30 % long, so a measurement that keeps them is off. Both receivers are high 2.0 ns.

tests/test_flow.py: tests/cases/flow/ holds report snippets written for the test. The slow log fails setup (-1.2345 ns) and passes hold, the fast log the other way round, so a swapped corner or check shows. Their leakage Total rows are 2.16 and 2.64 uW at 1.08 and 1.32 V (2000 nA each) beside a Sequential row of 1 uW, and the typical one 0.6 uW at 1.2 V (500 nA). The route metrics hold 812 violations in the first iteration and 3 at the end.

tests/test_noise.py: tests/cases/noise/make_cases.py writes the noise runs: white pump currents of 10 and 5 pA/rtHz into VG, a 200 ps PFD reset and code steps of 100 ps (on 300 ps a cycle), so the charge over 48 pulses is sqrt(48 i^2 t / 2) for each pump (849 and 424 aC) and the frame error 0.494 ps at 40 uA; 100 nV/rtHz at VINT through a 1 GHz pole (5.6 mV over a frame, 0.292 ps at 0.4 mV/ps); 20 nV/rtHz at each comparator's input through a 1 GHz pole, comparator 3 10 % noisier; 8 nV/rtHz through a 10 GHz pole on every inverter at 20 V/ns. Noise slower than a frame must add over the 48 pulses coherently, a pulse four times as long must pass twice the white charge, a longer reset and a wider code step at either end must lengthen the on time, and swapped pump spectra must swap the pump figures and keep the frame's. A missing or garbled spectrum, log or parameter, a reset that is missing or negative, and balance points out of order must fail.

tests/test_tdc.py: The three runs were written for an offset of 5.000 ps: the 0 ps run reads 3, 7, 4, 6 ps (mean 5); the -150 ps run has errors +1.0, -2.5, +0.5, +2.0 ps (worst -2.5, second); the +150 ps run -2.0, +0.5, -1.0, +3.0 ps (worst +3.0, last). Words are rounded to one count (0.0004 ps). tdc_cosim_selftest.txt is the frame file of benches/cosim/cosim_selftest.sp.

tests/test_model.py: tests/cases/model/ holds sweep files written by make_sweeps.py, five skews of two frames each, where n1 alone moves by 2 counts a skew, so one count is 2000 * Tref / (16 * 2^14 * 96) = 0.795 ps with every register at 2000. A count above or below the line at the middle skew leaves 4/5 of it (0.636 ps) as the deviation, with its sign. sweep_two_a and sweep_two_b put a count up and two down at skews 1 and 3 in both orders, and the worst (-1.192 ps) must be found at either place. sweep_cells is linear with registers 1000, 3000 and 2000 for the rest, and its raw count deviates by 9.6 counts at the middle (7.63 ps). The model tests run the sweep in Icarus: with nominal.params the readings at -150, -75, 0, +75 and +150 ps are within 1 ps of the skew, and UP gains 10 % above DN bow the reading by 1.2 to 3.5 ps (about 2.2 ps expected).

tests/test_agree.py: the cal merge splits tests/cases/cal_synth/ into a direct and an oscillator folder and must give the single folder's parameters. A second pair takes its periods 7 ps longer than the synthetic run's, so each part must come from its own folder, and the folders swapped must fail. A missing direct setting, a garbled oscillator file, a missing or garbled pump record and a missing or garbled flash log must fail, as must a block run that exits non-zero (after the others end). The bench's comparison runs the model with tests/cases/model/tt_b7afc71.params against tdc_m150.txt, tdc_zero.txt and tdc_p150.txt: the -150 ps frame reads -144.00 ps and the model 13.40 ps less. The levels of the slow_cold and fast_hot pump runs (+338, +131, +366 and -634, -119, -187 mV) and a tie (10, 20, 20 mV) must leave the agree figures out with the refusal on stderr, and a missing parameter must still fail.
