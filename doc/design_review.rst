Design review table
===================

Every case raised in the reviews of the plan, of the first whole circuit and of the settled
loop, with its severity, the fix as built or the reason there is none yet, and the test or run
that covers it. Cases O1 to B5 come from the review of the plan, 1 to 3 from its second
reading, R1 to R6 from the review of the first whole circuit, and S1 to S6 from the third
review, of the settled loop and the drawn delay line on f502e30. "Open" means the fix is not
built, and the item stands in signoff/pending. "In work in this step" means the fix is being
built in this step, and its figures are added when it lands. Figures are from the schematics,
except those of the drawn gt_osc and, in S3, of the extracted gt_dline.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - case
     - severity
     - fix, or the reason for none
     - test or run
     - state
   * - O1
     - high
     - The transistor loop reads T = t(CLK2) - t(CLK1), and UP (A7 leads) raises VINT and the
       code. The real-number model (model/gt_model.sv) uses the same sign, frames and start
       state.
     - tests/test_model.py (the model reads a known skew with its sign; an UP/DN gain mismatch
       bows the reading); tdc bench agree rows
     - built: the model's reading follows the skew's sign; agree_p150 met at every corner,
       agree_m150 (+6.04 ps at tt, +8.90 at slow_cold) and agree_zero (+5.56 ps at slow_cold)
       open, in the CI run of c3e1254
   * - O2
     - high
     - Every stage regenerates both paths, and calibration runs in thermometer settings Pa(D),
       Pb(D) with d_k = [Ra(k) - Ra(k-1)] + [Rb(k-1) - Rb(k)].
     - cal bench share rows, tdc skew rows
     - open: 17 of 63 share values outside 1 % in the CI run of e32df43, on gt_dline's
       schematic (S2, S3)
   * - O3
     - high
     - One-shot start on OSC_EN rising, and a slower falling edge in the buffer chain.
     - cal bench counts laps of all 16 settings; osc bench on the extracted gt_osc
     - every setting runs at every corner (schematic); extracted gt_osc runs at every corner
       with a path as slow as the line, and dies with a short one (doc/failures.md)
   * - O4, B1
     - high
     - Frames back to back, VALID from the first full frame at least 16 cycles after INT_RST
       falls. The zero-skew offset is the mean of 4 frames.
     - tdc bench err rows, tests/test_conv.sv
     - see README results
   * - O5, L1
     - high
     - CALS applied on a falling CLK1 edge, PFD reset and CKC off under CALS, shadow copy of d_k
       by handshake. The sequencer (rtl/gt_cal.sv) writes the seven d_k only after all sixteen
       settings, and VALID stays low across the handover.
     - tests/test_conv.sv (calibration hold); rtl bench (tests/test_logic.sv: VALID low and
       INT_RST high under CALS, every word equal to the sampled codes weighed with the d_k in
       use, before and after a calibration); handover run
     - built: rtl bench 0 failed checks (signoff sim of rtl on ba42488); the whole-core
       handover run on transistors is not built (pending handover_run)
   * - L2
     - high
     - OSC_DIV-domain reset, watchdog, old registers kept (rtl/gt_cal.sv).
     - rtl bench abort cases (PD in a window, a d_k out of range, the watchdog, RST_N) and the
       reset test (tests/test_logic_reset.sv); planted fault window_reset_missing
     - met: 0 failed checks and 0 outputs unknown after reset (signoff sim of rtl on ba42488)
   * - L3
     - medium
     - Miller integrator at VREF = 0.6 VDDA, NMOS-input OTA and StrongARMs.
     - stab bench at VREF +- 4.5 LSB, flash decision time at slow_cold
     - stability met; the flash takes 0.9 ns for 2 mV at slow_cold (R1)
   * - L4, B2
     - high
     - V/R converter: IB_DL and IB_CP proportional to VDDA / R_rppd, so tau follows R C.
     - cal bench delay_sum at every corner, delay_sum_samples
     - see R2
   * - B3
     - medium
     - Context-correct calibration, per-error budgets. The model carries each path's delay per
       code from the cal run, the pump's gains and zero-skew charge, the leak, and each
       comparator's offset and kickback.
     - model bench inl and monotonic rows (make model-run, outside CI); planted fault
       pump_mirror_missized
     - open: inl 1.46 ps at tt nominal on the re-centring gain bench (model bench on
       91ef324), 2 reversals (S1); samples and the other corners not run (ci_budget); the
       planted pump fault is not caught at tt (pending fault_model)
   * - B4
     - medium
     - The pd row judges VDDA. Clocks gated in PD, gate devices next to the outputs.
     - pd bench, flow leakage
     - open: pd_current 839 nA against 200 at fast_hot (S5)
   * - B5
     - high
     - Short cal-type runs, whole-core runs in parallel (see R6).
     - CI time in the README
     - see R6
   * - 1
     - high
     - gt_pfdcp holds the PFD in reset under PD, CALS or INT_RST and releases it only while A7
       and B7 are both high.
     - benches/blocks/pfdcp_wake.sp, project row pfd_wake_pairing (90 .. 110 ps, every corner)
     - met (99.10 .. 102.85 ps in the last landing's CI; 99.08 .. 102.86 ps fed by gt_bias,
       signoff sim at tt, slow_cold and fast_hot)
   * - 2
     - high
     - PD resets neither d_k nor their CLK1 shadow. Only RST_N does.
     - tests/test_conv.sv reads unequal d_k after a PD pulse
     - met
   * - 3
     - medium
     - The wake bench runs +150 and -150 ps from PD release and times the first code from which
       16 codes stay on the two levels of a settled loop at that skew.
     - benches/wake.py, gtmeas/wake.py
     - wake row open (R4 a)
   * - R1
     - high
     - The decision no longer waits for the integrator inside the cycle. CKC comes from the CLK1
       receiver (CK1), so the flash decides at the start of each cycle on the VINT that the
       last cycle left, and each applied select drives Cint/30 into the virtual ground, so
       VINT steps down one LSB per code step. The flash then decides on VINT - (code - 3.5)
       LSB, the first-order loop's own decision one cycle early, as continuous-time converters
       compensate excess loop delay. Select latches in gt_dline pass Q only while A7, B7 and
       both receivers are high, and the logic counts the latched selects. A double-tail
       comparator and a starved CKC delay were tried first and dropped (doc/runs.md).
     - benches/blocks/pfdcp_decide.sp (design runs at three corners); tdc bench rows
       code_span_m150, code_span_zero, code_span_p150 (at most 1, every corner)
     - fixed in the block bench: VINT at the decision within 0.028 (fast_hot), 0.013 (tt) and
       0.064 LSB (slow_cold) of settled; tdc design run at tt read code spans of 1 in every
       frame (the rows' CI figures are in README.md)
   * - R2
     - high
     - The starve mirror's diode is 18 unit devices at the starve devices' L (about 1.7 % of the
       starve current in common, from 7 %), fed 40 uA by four units in gt_bias, with bias-line
       caps of 0.15 pF, so the node has twice the current and gm and a third of the
       capacitance. Sum at tt 337.1 ps, at slow_cold 371.4 ps nominal and 364.3 to 381.4 ps
       in 3 samples; bias lines within 1 mV 96.3 ns after PD release at slow_cold (from 246).
     - project row delay_sum_samples (cal bench, 3 samples, every corner); bias bench lines_ns;
       wake row
     - built: delay_sum_samples 272.7 .. 381.7 ps in the CI run of e32df43, on gt_dline's
       schematic, so delay_sum is not counted as met until the extracted line is used (S3);
       the wake row is met in a design run at slow_cold (R4)
   * - R3
     - high
     - The gain bench shows the mismatch (3 to 17 % between UP and DN gains at tt and
       fast_hot, zero-skew charge +22.7 ps at slow_cold and -17.6 ps at fast_hot). The switch
       currents show the cause: the source delivers about a fifth less than its DC current at
       pulse time (33.5 against 42.7 uA at tt), because PS follows VG through the triode PMOS
       switches, while the saturated NMOS switches hold NS. A replica-biased source, a faster
       dump follower and PMOS cascodes were tried and not kept (doc/failures.md). The trim and
       the reset overlap are unchanged.
     - benches/blocks/pfdcp_gain.sp, gtmeas.pump, tests/test_pump.py, project row pump_match
       (at most 1 % at every corner)
     - open: pump_match unmet (+7.10, +8.49, +4.84 % on the re-centring gain bench of
       91ef324; the earlier -34.7 and +16.9 % came from levels far off their names); with the
       pump of S1 (f8e1c8c) the source carries only the reset overlap and the mismatch at tt is
       -2.31 %
   * - R4
     - medium
     - (a) The wake bench takes its levels from the loop's own offset, minus the mean of the
       readings of its +150 and -150 ps runs, each the mean of Delta(code) over the run's last
       32 codes, so the levels still depend on the applied skew. (b) gt_bias feeds IB_CP and
       IB_OTA in every gt_pfdcp block bench (gain, settle, timing, wake), on its own supply,
       with IB_DL into a copy of the delay line's diode. (c) The cal bench drives its controls
       through 200 ohm and loads A7 and B7 with gt_osc, gt_pfdcp's PFD and CKC input devices
       and 8 fF. (d) The bias bench feeds IB_DL into gt_dline and prints the bias lines'
       settling (lines_ns). (e) In the whole-core decks the logic's outputs reach the core
       through 200 ohm with 80 ps edges, as the other controls do.
     - tests/test_wake.py (known answers, a dead line, missing runs); the wake row; (b) the
       pfdwake bench at every corner (row pfd_wake_pairing) and pumpgain; (c) and (d) the cal
       and bias benches; (e) the tdc and wake rows
     - built; the wake row is met in a design run at slow_cold (146.05 ns, from the operating point in PD) and the tdc rows at
       tt and slow_cold in design runs (doc/runs.md)
   * - R5
     - medium
     - The stretch is kept, because gt_pfdcp takes CKC from A7 and B7 both high, and fed from two
       strings of three diode units per receiver (about 4 % sigma, from 13 to 16 %).
     - cal bench rx_high_ns (longest receiver high phase, direct part) at slow_cold with samples
     - met: 2.69 to 2.71 ns at slow_cold, nominal and 3 samples (2.43 ns at tt)
   * - R6
     - high
     - Words now leave 3 cycles after their frame (a pipelined accumulate in place of a 15-cycle
       serial multiply), and the whole core's operating point converges with KLU at every
       corner. A tdc bench started from it with 2 zero-skew frames cut the runs to 308 and
       500 ns but missed the tt row at +150 ps (+4.59 ps) while the loop still spreads over
       several codes, so it waits for R1 (doc/runs.md). The old cal deck without its 10 ps
       step cap took 7 to 12 % more CPU and moved share5 at tt by 2.2 points (+1.57 to
       -0.66 %). The cal deck now runs each setting from its own operating point (S2), and
       costs more CPU, not less (doc/runs.md). With R1 fixed, the tdc runs now stop 8 ns after the
       last word they read. Two zero-skew frames in place of four would have moved the tt
       offset by 0.7 ps (the third frame read one RAW count apart), so four stay. The
       whole-core runs now start from the operating point (see S6).
     - the CPU and wall time .ci/run prints, README
     - see S6
   * - S1
     - high
     - Fixed in part (f8e1c8c): B7 reaches every PFD input as B7D, through one of the line's
       own starved stages on a replica of its starve bias (t_off 134, 186, 102 ps at tt,
       slow_cold, fast_hot), and a DC bleed of 0.10 of a PCP unit runs into VG while the
       integrator is free (to DUMP under HOLD). Every residue above -t_off then moves VINT
       through the sink, and DN carries only the reset overlap. The static offset follows
       t_off, untrimmed and reported. A first try that kept DN starting on B7 and only held the
       reset for B7D left the mismatch at 7 %, because the source still ran alone for negative
       residues (doc/failures.md). The bow of r was (r - 1) / (2 (r + 1)) of a code step (about
       94 ps), zero at every code point, so calibration could not remove it; at tt the loop
       balanced at -149.40, +2.78 and +150.77 ps on the direct steps.
     - project row loop_balance (balance at 0, +-150 ps and the half-code points linear within
       0.3 ps at tt and fast_hot); pump_match at the loop's levels; the model's inl and agree
       rows
     - open: pump_match -2.31 % at tt (from +7.10 %; the source's overlap charge follows VG's
       sag), the model's inl 0.82 ps at tt with one reversal (from 1.46 ps and two), skew rows
       at tt -1.65 and +2.96 ps, agree rows at tt +14.09, +10.61, +8.13 ps (about 8 ps further
       than on the old pump), decide timing at slow_cold 0.143 LSB and -129 ps (signoff sim and
       design runs on f8e1c8c, doc/runs.md); loop_balance not built. The CI run of bc9f4d2
       reads pump_match -1.86 % at slow_cold and +8.28 % at fast_hot, the agree rows +6.68 to
       +24.45 ps at every corner, skew_m150 -7.31 ps at slow_cold (unmet, limit 6), and a
       static offset of -85.24 to +97.42 ps over the corners, because t_off follows the
       process while the bleed's charge is fixed (doc/runs.md)
   * - S2
     - high
     - The cal deck runs each of its 24 settings from the setting's own operating point in one
       ngspice run (alterparam and reset keep the mismatch draw), so no select change kicks the
       starve bias inside a measurement. Delta(D) is the mean of four CLK1 edges after three,
       each period the mean of an even number of laps, at least 16, after two. The oscillator
       settings use trapezoidal integration at a 10 ps step cap, the direct settings a 5 ps cap
       and half the tolerances. Halving the cap and the tolerances again moved no share by more
       than 0.14 point and the sum by at most 0.18 ps at tt and slow_cold (doc/runs.md).
     - cal bench share rows at every corner; tests/test_cal.py; the halved design runs in
       doc/runs.md
     - open: at tt nominal share1, share5 and share7 read -1.32, +1.20 and -1.11 %, at
       fast_hot 3 of 21 sample values (share4 up to +1.37 %, share5 +1.08 %) (doc/failures.md); a cal run costs about 17 CPU-minutes at tt,
       not 3
   * - S3
     - high
     - No fix yet, because the line must be redrawn (a later step). The one-row layout puts
       18.8 to 21.4 fF of wire on every pa_k and pb_k against about 7 fF of designed MIM load,
       and A7 carries 73.2 fF against 26.1 fF on B7, so the extracted dline_sum is 545.7 ps at
       fast_hot and has no value at tt and slow_cold. The one bench on the extracted line
       (dline_direct) takes an ideal IB_DL, ideal controls and 2 fF loads. Until the redraw,
       README.md and signoff/pending say that share1..7 and delay_sum stand on the schematic,
       and delay_sum is not counted as met. In the whole core the drawn line loses edges at tt
       and passes none at slow_cold, so the skew, power and wake rows fail with it, and the
       README and datasheet say so. The planned fix folds the line into facing path-a
       and path-b rows with the select logic beside them, each path node under 3 fF of wire and
       A7 and B7 within 2 fF, trims the MIM loads by the remaining wire, sets gt_dline's layout
       key in gigtick.toml, and feeds the dline bench from gt_bias with the core's loads.
     - dline_sum and the cal rows (share1..7, delay_sum) on the extracted line at three
       corners; the tdc and wake rows with the extracted line in the core;
       benches/blocks/pfdcp_decide.sp with the extracted latency
     - open: layout_dline, gt_dline:spec:dline_sum
   * - S4
     - high
     - No fix yet, because it needs the margin of the S1 fix. Each skew row is read from one
       48-cycle frame, where one RAW count is 2 tau / 48, about 2 ps. CI read -3.14 ps at
       -150 ps and tt against a limit of 4 ps, and a frame one count away reads -5.17 ps. The
       skew runs are to read at least two frames, with the row taking the worst, inside the CI
       budget.
     - tdc rows skew_m150_tt, skew_p150_tt, skew_m150 and skew_p150 at three corners, over two
       frames
     - open: skew_frames (the rows are met on one frame)
   * - S5
     - high
     - No fix yet, because every block needs new gating (a later step). A per-block run at
       fast_hot read gt_dline 373 nA and the other four 319 nA together (gt_pfdcp 135, gt_osc
       101, gt_flash 72, gt_bias 11 nA) against 200 nA. Off devices leak about 4 nA/um there,
       so the whole macro can keep only about 50 um of off width across its supply. The planned
       fix puts PD-gated footers or headers of stacked long-channel devices on each block's
       logic and cell arrays, sized for a droop that is checked against the shares and the PFD
       timing, with a per-block PD budget table.
     - pd row at fast_hot; a per-block pd deck (pd_budget); the cal and pfdcp_timing benches
       unchanged
     - open: pd_current, pd_budget
   * - S6
     - high
     - The whole-core runs start from the core's operating point, which KLU finds at every
       corner, in PD for the wake runs. The tdc runs take a logic build with a 4-cycle wake
       hold, because the bias is already up, so they stop at 314 and 890 ns (from 410 and
       986 ns), 8 ns after the last word they read. The wake runs keep the product's hold. The deck's tolerances were chosen by
       comparing the tdc rows at tt and slow_cold. reltol 3e-3 kept every tt word with 39 %
       fewer time points but moved the slow_cold +150 ps frame by 10 counts, so reltol stays
       1e-3 (doc/failures.md). trtol 20 and a 1 ns step cap left the time points within
       0.2 %, so the deck keeps the defaults.
     - the CPU and wall time .ci/run prints; the CPU of each whole-core run (doc/runs.md)
     - open: the fresh-clone .ci/run of ac93c2e took 65 min and 435.5 CPU-minutes on 8 cores;
       the settled cal deck costs 15 to 22 CPU-minutes a run and the whole-core runs about 132
       in all (README.md, CI cost; pending ci_budget). A profile of the cal deck found the
       step set by its 10 ps cap, about four Newton iterations a point at every tolerance,
       and 88 % of the time in the PSP evaluations, and every longer step moved a share-like
       ratio by 0.5 to 7 %, so a cal-type run needs at least 11 CPU-minutes at tt against
       the 3 planned (doc/runs.md, where a cal-type run spends its time)
