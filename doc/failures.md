# Design failures

Each failure met while designing, with its cause and fix. Runs named are design runs of
tools/gtsim or `signoff sim` on the schematic unless said otherwise.

## gt_bias: start-up relaxation at slow_cold
- Seen: bias bench at slow_cold (ss, 1.08 V, -40 C), first cut: IB_OTA never settled; it swung
  between 8 and 13 uA with a period of about 50 ns, start_ns = 998 ns (the whole run).
- Cause: the start-up sensed VN with a ratioed inverter (weak long PMOS against a small NMOS).
  At slow_cold VN settles at 0.44 V, where the NMOS of that inverter is barely on, so the
  start-up node crept high, kicked the loop, and the kick repeated.
- Fix: the start-up now senses the branch current, not a gate voltage: a PMOS copy of the
  branch current (MS1) against a weak sink of about 1 uA (MS2) holds SUB at VDDA once the loop
  runs, which turns the injecting PMOS (MS4) fully off. Same bench after the fix: start_ns
  = 68 ns at tt, 55 ns at slow_cold, 26 ns at fast_hot.

## d_cosim harness: plusargs with '='
- Seen: cosim self-test deck, first try: ngspice stopped with "Undefined parameter" on
  sim_args = ["... +frames=gt_frames.txt"].
- Cause: ngspice reads `a=b` inside the string as a parameter assignment.
- Fix: the plusargs of benches/cosim/gt_conv_cosim.sv use ':' (`+dk1:2464`).

## d_cosim harness: two Icarus instances in one ngspice run
- Seen: a second d_cosim instance (or a second tran) in one ngspice process crashed it
  ("This VVP simulation has already run and can not be reused").
- Cause: the ivlng interface keeps one VVP simulation per process.
- Fix: one d_cosim instance and one transient per ngspice process; the tdc bench runs its three
  skews as three processes.

## Logic bench: stale reads and no reset edge
- Seen: tests/test_conv.sv first read outputs on the CLK1 falling edge that updates them and got
  the old values; with RST_N set in its declaration the outputs stayed X until the first clock.
- Cause: a race between the bench's read and the logic's update on one edge; no edge at time 0.
- Fix: the bench reads 10 ps after the edge, and drives RST_N from x to 0 in an initial block.

## gt_pfdcp: integrator OTA too weak for the pump current
- Seen: pfdcp block bench at tt, first cut: the OTA's virtual ground VG dipped about 240 mV
  during each 80 uA pump pulse, pushing the pump's sink out of saturation; OTA phase margin
  about 40 deg; 437 uW against 350.
- Cause: a class-A OTA sized for 80 uA pulses through Cint within a cycle's settling window.
- Fix: Icp and Cint halved together (40 uA, about 100 fF; loop gain unchanged, about 0.94), a
  two-stage NMOS-input OTA with a 60 uA class-A output stage and Miller compensation with a
  rppd zero resistor. Block bench pfdcp_settle at tt: VG within -81/+47 mV, 327 uW; stab bench:
  PM 63..72 deg at tt, slow_cold and fast_hot.

## gt_pfdcp: a positive loop through the flash at the integrator's mid point
- Seen: stab bench at VINT = VREF: loop gain peaking and a phase flip at 5..20 MHz.
- Cause: VINT couples into VREF through the flash comparators' inputs, the ladder's impedance
  lets VREF move, and VREF drives the OTA's + input: a second, positive loop.
- Fix: an RC filter (26 kOhm rppd, 1 pF cap_cmim) between VREF and the OTA's + input; it also
  keeps comparator kickback off the integrator's reference.

## stab bench: railed operating point
- Seen: stab bench, first cut: the DC solution had VG above VDDA, with loop gain 6e-7.
- Cause: with the loop cut, VG was held only by a current servo, which has a latched solution
  where the PMOS reset switch conducts.
- Fix: a 1e9 H inductor from VINT - k LSB to VG makes the OTA a follower at DC, with one
  operating point, and is open at the loop's frequencies.

## gt_flash: kickback onto VINT and latch headroom
- Seen: flash block bench at tt, first cut: StrongARMs straight on VINT decided wrong even at
  +20 mV; with PMOS diode preamp loads the latch input common mode sat near 0.5 V at slow_cold
  and the latch hardly evaluated.
- Cause: seven StrongARM tails kick the shared VINT far harder than each decoupled tap; diode
  loads leave too little headroom at 1.08 V.
- Fix: a static preamp per comparator, so the kickback lands on its two matched outputs, with
  rppd loads keeping the latch common mode about 0.2 V below VDDA.

## gt_bias: 98 uA in power-down through the V/R OTA
- Seen: gt_bias alone in PD at fast_hot (design run, tools/gtsim): 98 uA from VDDA.
- Cause: in PD the V/R output gate VG is clamped to VDDA while the OTA's PMOS pair has both
  gates at 0 V (VSET and VR fall to ground): the pair conducts backwards from the clamped VG,
  through the tail node, into the NMOS mirror diode, whose mirror then fights the clamp.
- Fix: an NMOS footer (MNF, gate PDB) under the OTA's NMOS mirror cuts the path. Same run after
  the fix: 93 nA (budget 10 nA: still open, see signoff/pending).

## gt_dline: stages three times slower than planned, cell delay set by gates
- Seen: first cut of the delay line (TG input mux, starved pair, TG output muxes, buffer per
  stage): a stage took 107 ps and tau about 150 ps, mostly gate delay; with the bypass made a
  copy of the cell's route, the bypass was 179 ps a stage and B7 arrived 1.89 ns after the clock.
- Cause: an inverter in this kit drives one copy of itself in about 27 ps and three in 61 ps;
  TG-driven path nodes had 150..200 ps edges.
- Fix: one starved inverter pair per path in every stage, no TG in the signal path; the pair of
  the path that SEL names is starved, the other bypasses its starve devices, so each pair is its
  own bypass and gate delays cancel out of tau. B7 at code 0 now 1.44 ns after the clock (tt).

## gt_dline: oscillator-derived shares off by 5..7 %
- Seen: cal bench at tt, first topology: share errors +7.5, +4.3, -2.7, -4.6, -0.4, -1.9, -0.3 %.
- Cause: the direct measurement drives both paths at once, the oscillator one; the unselected
  path coupled into the cell through its off input TG while both edges crossed the early stages
  together, and all starve devices shared one slowly recovering IB_DL node.
- Fix: per-path starved pairs (no shared cell input) and per-path bias lines (rppd + cap_cmim
  from the IB_DL diode). Cal bench at tt (ideal bias source): shares within -1.08..+0.88 %.

## gt_dline: delay sum 558 ps after the topology change
- Cause: 100 uA starve current into about 13 fF a node.
- Fix: 7u rising-edge starve devices (140 uA); sum 324 ps at tt.

## gt_osc: oscillator stopped with six or more cells in the loop, or when the loop was fast
- Seen: cal bench at tt: settings with 6..7 starved cells stopped after one lap; settings with
  few cells stopped after 1..2 laps.
- Cause: both edges starved equally, the rising delay came out 15..20 ps a stage longer than the
  falling one, so the 0.29 ns pulse died inside the chain; and OSC_IN's falling edge was held
  0.6 ns, longer than a fast loop, so the next rising edge of d came while OSC_IN was still high.
- Fix: falling-edge starve device weaker (6u against 7u), so the pulse widens about 7 ps a stage
  until the inverter clips it; OSC_IN's hold cut to about 0.15 ns. All 16 settings run at all
  three corners (cal bench laps).

## gt_dline: receivers' stretch never ended
- Cause: the IB_DL diode was resized, and the receivers' stretch devices mirror from it with
  another L: at the new gate voltage they carried almost no current.
- Fix: the diode kept at 1u/0.25u and the starve devices at the same L.

## gtmeas.cal: a period that drifted in its window
- Seen: Pb(0) drifted by 6 ps within its window after all seven selects flipped at once.
- Cause: the starve bias moves with loop activity and settles over 6..9 ns.
- Fix: the Pb settings run in the order D = 7..0 (one cell changes at a time), the period is the
  mean of the last 5 laps before OSC_EN falls, and the bias-line resistors were shortened.

## Operating point fails at slow_cold
- Seen: cal deck at slow_cold: "Timestep too small; initial timepoint", NaN on the prescaler's
  dynamic nodes, whatever gmin, source stepping or nodesets were tried; the whole-core decks
  (wake bench) failed the same way, with NaN on the resistors' thermal nodes as well.
- Cause: the solver loses the operating point of the dynamic TSPC nodes at -40 C.
- Fix: `.option klu` in the cal deck (no .noise analysis there, which KLU breaks), where the
  operating point then converges. The whole core failed with KLU too at first, so the
  whole-core and pd decks started from zero (uic) with VDDA ramped up in 2 ns. Since the
  floating nodes of gt_dline and gt_flash were tied off in PD, the whole core's operating
  point converges with KLU at every corner (after dynamic gmin stepping), in PD and out of
  it, and benches/tdc_core.sp starts from it. The pd deck still starts from zero.

## gt_flash: a stuck comparator output (hysteresis)
- Seen: flash block bench at tt: each comparator gave the same Q every cycle for +-1 mV.
- Cause: the NAND SR latch loaded the StrongARM's two outputs with a capacitance that depended on
  its state, so the side that won last time kept winning.
- Fix: equal inverters on both StrongARM outputs, with a NOR SR latch behind them; NMOS cascodes
  on the preamp pair cut the kickback onto VINT from 31..37 mV to 5..19 mV at tt.

## gt_pfdcp: slow PFD, slow CKC edge, UP/DN step mismatch
- Seen: pfdcp timing bench at tt: UP 219 ps after its edge, reset pulse 337 ps, CKC edge about
  400 ps; UP and DN steps +40.3 and -28.5 mV per 100 ps.
- Cause: four gate stages to UP and five in the reset loop, all small; a 4u/2u CKC driver into
  the flash clocks; a source/sink difference of about 1.5 uA multiplied by the long reset.
- Fix: each flop's slave set and latch merged into one AOI21, the reset into AOI21 + inverter
  (104 ps, 168 ps), a 12u/6u CKC driver, and a +2 % trim of the pump's source (steps +32.5 and
  -32.0 mV at tt; slow_cold still +41.2 / -25.5 mV, open).

## Power-down leakage of gt_bias and gt_flash
- Seen: block PD benches at fast_hot (design runs): gt_bias 93 nA (budget 10), gt_flash 65 nA
  (budget 60).
- Cause: gt_bias: the K = 4 device (8u/2u at zero gate voltage, long-L NMOS leaks more per um
  than short here) leaked 66 nA from the clamped VP through XRB; with VSET at 0 V in PD the V/R
  OTA pair was on from the clamped VG. gt_flash: the preamp cascode gates sat at VDDA over
  channels at 0 V and leaked 20 nA through the gate.
- Fix: gt_bias: two short NMOS in series under XRB, the divider switched at its bottom by two
  NMOS so VSET rises to VDDA in PD, the OTA footer as two 1u NMOS, the PD inverter's PMOS at
  L = 0.5u. gt_flash: cascode gates on a switched node VCAS, clamped to VSSA in PD. Same benches
  after: 9.6 nA and 45.5 nA. The V/R start after PD release slowed from 23 to 40 ns at tt.
- Open: gt_pfdcp, 243 nA (155 nA through the off PMOS of its logic, 55 nA in the CKC chain); a
  header on its logic supply sagged 49 mV under the logic's 285 uA and moved CKC by 67 ps, so it
  was not kept.

## Flash PD bench window
- Seen: flash_pd read 74 nA over 36..40 ns and 65 nA over 200..300 ns for the same cell.
- Cause: nodes held only by leakage had not settled at 40 ns.
- Fix: the block bench averages over 200..300 ns, as the core pd bench does.

## gt_dline: direct code steps off by up to 8 % at slow_cold
- Cause: the receivers' stretch held the clock high 3.6 ns, leaving 0.4 ns low, so the next
  rising edge caught the falling edge inside the path.
- Fix: stretch capacitor 2.4 -> 1.7 um square: high phase about 2.6 ns at tt and 3.05 ns at
  slow_cold; direct steps uniform within 0.5 %.

## gt_dline: cell 1 and cell 4 shares off in oscillator mode
- Seen: cal bench with gt_bias: share1 -1 % at tt and +3 % at slow_cold; share4 -1.0..-1.4 %.
- Cause: cell 1 was driven by the path-input NAND, whose edge differs between the clock input
  and the oscillator input; and the trailing falling edge of an oscillator pulse kicked the shared
  starve line (1..2 mV) while its rising edge was a few cells ahead, which direct mode never does.
- Fix: a fixed bypassed pair (stage 0) ahead of cell 1 on each path, and separate bias lines for
  the falling-edge starve devices. Cal bench after: every share within 0.8 % at tt, slow_cold
  and fast_hot, nominal and with mismatch seeds 1..3.

## gt_dline: PD header on the rising-edge pull-up stopped the oscillator
- Cause: the rising edge became slower than the falling one, so the pulse narrowed each lap (O3).
- Fix: reverted. Open: gt_dline 360 nA and gt_osc 102 nA in PD at fast_hot; the floor is about
  4 nA a cell pair through the starve devices, so a header or footer over the whole cell array
  is needed, with its droop checked against the shares.

## gt_pfdcp: power-down leakage halved, budget still missed
- Seen: pfdcp_pd at fast_hot: 242 nA (budget 40).
- Cause: about 155 nA through the off PMOS of the PFD and CKC logic (38.5 nA in one 12u/0.13u
  CKC driver), the rest in the bias mirrors and the VINT clamp path.
- Fix: every bias-mirror NMOS (diodes included) on its own PD footer, one 1u/0.13u unit per
  10 uA so the legs drop alike and the ratios hold; long-L or 0.2u PMOS where off in PD; the CKC
  driver 16u/0.2u. Same bench after: 124 nA; pfdcp_timing and pfdcp_settle at tt unchanged
  within 1 ps and 0.2 mV. A first try sized the pump's footer for 80 uA where Icp is 40 uA: its
  leg dropped half as much and UP/DN went +41/-24 mV; the footer is now m = 4.

## Power-down from a cold start: floating nodes in gt_dline and gt_flash
- Seen: pd bench at fast_hot after the core decks moved to a cold start (uic, supply ramp):
  4.9 uA; per block (a copy of the deck with a supply per block): gt_dline 3.97 uA, gt_flash
  400 nA, against 360 nA and 45 nA with an operating-point start.
- Cause: gt_dline: in PD the starve bias is clamped and the bypass footers were off (stage 0's
  gated by pdb, stages 1..7 by selects that follow Q, which is high in PD), so every second path
  node had no pull-down, floated near mid-rail and drove the next inverter half on. gt_flash:
  with its latch supply header off, the latch outputs were held only by junction leakage at
  about 0.17 V, leaving the Q drivers partly on. A real power-up would leave them so too.
- Fix: stage 0's bypass gates on VDDA, the select drivers as NANDs with pdb so every bypass
  footer is on in PD; in gt_flash PD clamps on the latch supply and both latch outputs. Same
  split deck after: gt_dline 373 nA, gt_flash 72 nA; cal bench at tt and slow_cold and the flash
  bench at tt unchanged within 0.2 ps and 3 ps.
- Open: gt_dline's 32 cell inverters each keep an off 2 um device across the supply (about
  200 nA); a PD switch under the cells or thinner cells is needed.

## Wake at slow_cold: the loop is not on its levels within 200 ns
- Seen: wake bench at slow_cold (whole `signoff run`): no settled code within 320 ns of PD
  release at +150 or -150 ps.
- Cause, found in design runs of the whole core at slow_cold, +150 ps: (1) the delay line passes
  no edge until about 170 ns after PD release: IB_DL (16.5 uA at slow_cold) charges the four
  per-path starve bias lines (3.3 kOhm + 20x20 um cap_cmim each) at about 5 mV/ns, so A7 stays
  high and CKC never fires; (2) VREF reaches 2 mV only about 150 ns after release (tap
  decoupling and the 26 kOhm + 1 pF filter to the OTA input drawing on it); (3) DUMP falls to
  about 0.02 V while the pump bias starts; (4) after release the loop rings with a period of
  about 6 cycles (UP loop gain near 1 at slow_cold, decisions on a VINT still 30 mV from settled).
- Tried (on a side branch, not in this commit, because it changes the loop gain at every corner
  and was not yet run through the skew rows and the stab bench): smaller tap and VREF decoupling,
  a 100 kOhm + 0.25 pF filter bypassed during reset, DUMP tied to VINT during reset, Cint
  150 fF: VINT within 3.3 mV of VREF at release and the ring decays, but the delay line's bias
  start (1) still holds the wake past 200 ns. Also tried on a side branch, not in this commit:
  one-shots at PD release that precharge gt_bias's mirror gate (a diode copy into 30 kOhm) and
  the delay line's diode node and four bias lines (a boost current and 8 extra diode copies):
  the lines within 1 mV 60 ns after release at slow_cold (from 230 ns), cal bench unchanged
  within 0.01 ps at slow_cold; the whole core at slow_cold then read a first settled code at
  178 ns at +150 ps, but at -150 ps it cycled through a code outside its two levels to the end
  of the run (the pump mismatch of the skew_p150 note).
- Fix: the bias lines now settle 96 ns after release (the 18-unit starve diode) and the loop
  no longer rings (the compensated decision, "Flash decides before VINT has settled"). The wake
  bench at slow_cold reads 142.05 ns (+150 ps) and 138.05 ns (-150 ps) (signoff sim, schematic).

## Whole loop rings at slow_cold (limit cycle of about 6 cycles)
- Seen: tdc bench at slow_cold (whole `signoff run`, after the PD fixes): at -150 ps the code
  cycled 1 1 3 4 3 2 without end, at +150 ps it swung 3..7 for 40 cycles; err_p150 read
  +11.3 ps against 6.
- Cause: the pump's UP gain at slow_cold (+41 mV per 100 ps) gives a loop gain of about 1.26,
  and the flash decides on a VINT still about 30 mV from settled, which adds a delay to the
  loop: a first-order loop with one more delay is stable only below a gain of 1.
- Tried: Cint 100 -> 150 fF (loop gain about 0.65 at tt, 0.85 on UP at slow_cold), in a whole
  `signoff run`: tt improved (-0.59 / +0.18 ps) but slow_cold got worse (-8.4 / +15.5 ps) and the
  integrator's phase margin fell to 59.75 deg at fast_hot; reverted. The codes at slow_cold show
  the cause is not the gain alone: at +150 ps the code sits on 5 for 30 cycles where a balanced
  pump would alternate 5 and 4 about one in seven. The pump's UP and DN currents differ by about
  60 % at slow_cold (+41 / -26 mV per 100 ps, the PMOS source has 0.43 V of headroom at
  VDDA - VREF), and both are on for the whole reset overlap (about 245 ps at slow_cold), so the
  overlap injects a code-dependent charge far larger than the pulses it should balance.
- Fix of the ring: the compensated decision ("Flash decides before VINT has settled"). Every
  frame of the tdc bench now spans one code at tt and slow_cold. The pump mismatch is still
  open (row pump_match).

## Flash decides before VINT has settled
- Seen: benches/blocks/pfdcp_decide.sp (design runs, three corners): at the CKC edge VINT is
  still 1.07 to 1.44 LSB from its settled value; it settles to 0.1 LSB 1.1 to 1.7 ns after the
  later edge, and CKC comes 0.37 to 0.62 ns after it.
- Cause: CKC was set 0.2 to 0.4 ns after the PFD reset, a delay that ignores the integrator.
  The decision therefore follows the VINT of the cycle before, which adds a cycle to the loop
  (the ring above).
- Tried: a double-tail comparator and a current-starved CKC delay (doc/runs.md, decision
  timing); neither closes slow_cold. A decision inside the cycle needs about 0.4 ns more at
  slow_cold.
- Fix: the extra cycle is compensated instead. CKC now comes from the CLK1 receiver (CK1 out
  of gt_dline) about 0.3 to 0.45 ns after CLK1, when the last cycle's charge has settled and
  before this cycle's first pump edge. Each applied select drives Cint/30 into the virtual
  ground, so VINT steps down one LSB per code step and the flash decides on VINT - (code - 3.5)
  LSB. That is the first-order loop's own decision one cycle early, as continuous-time
  converters compensate excess loop delay with a direct feedback path. The injected charge is
  the first difference of the code, so it adds nothing to a frame beyond its end values.
  Select latches in gt_dline pass Q only while A7, B7 and both receivers are high, because Q
  now settles while the rising edges are still in the line.
  pfdcp_decide reads VINT at the decision within 0.028 LSB (fast_hot) and 0.064 LSB (slow_cold)
  of its settled value (doc/runs.md).

## CI timed out in the tdc bench on the CI machine
- Seen: the landing's CI run failed after 2723 s (SIGNOFF FAIL, check spec): the tdc bench was
  stopped by its 45-minute time-out. The same commit had passed .ci/run here in 1231 s on 8
  cores; the CI machine has 2 cores, where the tdc bench's three parallel whole-core runs (2080 ns
  of simulation a corner) and the other corners' runs share two cores.
- Cause: the whole core costs about 3 s of CPU for each ns of conversion here (about 900 PSP
  devices, about 80 time points a ns and 4 iterations each, read from ngspice's `rusage` at tt),
  and with gear at reltol 1e-4 about 2.5 times as much again (a tt run from the start to 180 ns:
  about 8.5 s a ns once converting). The time-out had been set from the 8-core run.
- Fix: ngspice's default trapezoidal integration at reltol 1e-3 in the whole-core decks (at tt
  the offset reads 2.30 ps against 2.78 with gear, the skew errors -0.68 / -0.11 ps against
  -1.16 / -2.46; doc/runs.md, attempt 8), runs stopped just after the last word they need (458,
  1034 and 458 ns), and time-outs for a 2-core machine at this one's speed (tdc 360 min, wake
  120, cal and pd 90 a run). .ci/run now takes 99 min on 8 cores here; it was not run on 2.
- Tried and dropped: one run a corner with CLK2's skew stepped from 0 to -150 to +150 ps between
  frames (1417 ns in place of three runs): at tt the +150 ps frame read -8.76 ps and the -150 ps
  frame +2.91 ps. A multi-bit first-order loop holds VINT near the threshold of the codes it
  alternates between, so a step of the skew moves VINT's level by several LSB, and that charge
  is missing from the first frame after the step (about 3 ps for each code of level change). A
  stepped run needs a discarded frame after each step, which leaves little of the saving.

## tdc bench refused its own deck
- Seen: .ci/run on a fresh clone of ce6824b: SIGNOFF FAIL after 973 s; every tdc corner stopped
  after its cal run with "m150: a template field is left unfilled", and the wake bench likewise.
- Cause: the new title comment of benches/tdc_core.sp named the template's fields with an "@",
  and gtmeas.corerun refuses any deck that still holds an "@" after filling.
- Fix: the comment no longer holds the character. The check itself stays, because an unfilled
  field would otherwise reach ngspice as a node or a value.

## tdc bench from the operating point: a met row missed
- Seen: the tdc bench with its runs started from the operating point, a 4-cycle wake hold and 2
  zero-skew frames (signoff sim at tt and slow_cold): tt read -150 ps +1.83 and +150 ps
  +4.59 ps (limit 4; -0.68 and -0.11 ps with the present bench), slow_cold +0.66 and +3.88 ps.
- Cause: the loop still spreads over 2 to 4 codes a frame (design review R1), so one frame's
  residue and a 2-frame offset are each worth a few ps; the shorter bench reads them unaveraged.
- Fix: the tdc bench keeps its cold-start runs and 4 zero-skew frames until R1 is mended; the
  settled start waits for it. With R1 mended it is used, and at tt every word reads as from
  the cold start (doc/runs.md).

## gt_osc extracted: the pulse dies in a short loop
- Seen: osc bench on the extracted gt_osc at tt with a four-inverter stand-in path (about
  140 ps): two laps, then no edge. The schematic ran with a lap of 500 ps.
- Cause: the drawn wiring adds about 4 to 8 fF to each loop node, so the gates of the loop run
  about twice as slow. The pulse widens to about 610 ps and the c chain takes about 380 ps, so c
  is still low when b rises again and d = b.c never fires. The loop needs a lap longer than the
  pulse plus the c delay, which the real line gives (Pa(0) = 1657 ps extracted in the cal bench
  at tt) and a short stand-in does not.
- Fix: the bench's stand-in path is as slow as the line at code 0 (eight MIM-loaded inverters).
  The oscillator's margin for a short path is small even on the schematic (c rose 9 ps before b
  in the four-inverter run).

## gt_osc bench: no operating point at slow_cold
- Seen: osc bench at slow_cold, schematic and extracted: "Transient op failed, timestep too
  small".
- Cause: the TSPC prescaler's dynamic nodes at -40 C, as in the cal bench.
- Fix: the deck uses KLU, as benches/cal.sp does.

## gt_dline: delay sum outside its limits in mismatch samples, bias lines slow after PD release
- Seen: CI's cal runs with mismatch: delay sums of 432.9 and 426.7 ps at slow_cold (limit 420),
  248.2 ps at fast_hot (limit 260), 300.1 to 371.5 ps at tt. In design runs of the whole core at
  slow_cold, the bias lines were within 1 mV of their settled values only about 230 ns after PD
  release (bias bench with gt_dline on IB_DL: 246 ns).
- Cause: one 1u/0.25u diode set every starve current. In a mismatch run of 30 copies of the
  mirror alone (tt), its gate voltage had a sigma of 7.0 mV, about 6 % of every starve current at
  once, so the whole sum moved with it. The same node carried about 3.1 pF (four 20 um square
  bias-line caps and the starve gates), charged by 16.5 uA at slow_cold through the small gm of
  that one device.
- Fix: the diode is 18 separate 1.1u/0.25u units, six strings of three in series, so it keeps
  the L of the starve devices and has 4.95 um2 of gate (sigma of the gate voltage 2.0 mV, about
  1.7 % of the starve current, same mirror run). It takes IB_DL = 40 uA, from four separate
  4u/1u units in gt_bias, at the old current density, so the starve currents are unchanged at tt
  and slow_cold and 2 % lower at fast_hot; the node has twice the current and the gm. The
  bias-line caps went from 20 to 10 um square (0.15 pF beside 0.2 pF of starve gates).
  Same bias bench: lines within 1 mV 62.3, 96.3 and 41.9 ns after release at tt, slow_cold and
  fast_hot; bias_start unchanged (67.0, 63.5, 35.0 ns); V/R phase margin 70.3 to 70.4 deg. Cal
  bench with its new loads (signoff sim): sum 337.1 ps at tt and 371.4 ps at slow_cold nominal
  (about 345 and 383.8 ps before), 364.3 to 381.4 ps in 3 samples at slow_cold (325.9 to
  432.9 ps in CI's samples before); shares within -0.82..+0.93 % in those runs. At fast_hot
  two samples read 281.0 and 272.7 ps (248.2 ps worst before), but their shares got worse:
  share4 +1.83 and +1.25 %, share2 -1.08 %, share3 -1.03 % (fast_hot nominal and sample 3 were
  stopped unfinished).
- Open: the fast_hot shares. The smaller line caps (larger kicks) and the heavier A7/B7 loads
  of the mended cal bench both changed in this step and were not separated.
- Tried: the diode as 3 by 3 units of 1u at 20 uA (sigma 2.7 mV) left the lines at 247 ns;
  with 10 um caps, 129 ns. Only twice the current with the smaller caps came near 100 ns.

## gt_dline: receivers' stretch from one small mirror device
- Seen: design review R5. The stretch current came from one 0.5u/0.25u device (13 to 16 % sigma),
  and a stretch about two sigma long at slow_cold would reach the 3.6 ns high phase that once
  broke the direct steps.
- Cause: a device of a quarter of the old diode's area mirrored from a node shared by every cell.
- Fix: each receiver's stretch device is two strings of three diode units (1.65 um2, about 4 %
  sigma from the mirror run's scaling), with the stretch capacitor 1.7 -> 1.95 um square for its
  13 uA. The stretch was kept, not dropped, because gt_pfdcp builds CKC from A7 and B7 both high
  and its block benches assume a 3 ns high phase. Cal bench, longest receiver high phase in the
  direct part: 2.43 ns at tt, 2.69 to 2.71 ns at slow_cold nominal and in 3 samples (2.6 and
  3.05 ns before), so the clock is low at least 1.29 ns at slow_cold.

## cal and bias benches: ideal control drives and light loads
- Seen: design review R4 (c) and (d). The cal bench drove Q, CSEL, CALS, CPATH and OSC_EN with
  no source impedance and loaded A7 and B7 with about 1.5 um of gate and 2 fF where the core has
  about 10.5 um and 8 fF. The bias bench ended IB_DL in a bare diode, so bias_start said nothing
  about the delay line's bias lines.
- Fix: the cal bench drives its controls through 200 ohm and loads A7 and B7 with gt_osc, the
  PFD and CKC input devices of gt_pfdcp (as four inverters of their sizes) and 8 fF. The bias
  bench feeds IB_DL into gt_dline and prints lines_ns beside start_ns.

## gt_pfdcp: UP and DN gains 3 to 35 % apart, fed by gt_bias
- Seen: the gain bench (benches/blocks/pfdcp_gain.sp, gt_bias feeding). First figures, design
  runs of tools/gtsim on the pump before CKC came from CK1:

  | corner | UP / DN gain, mid level (mV/ps) | mismatch mid, high, low (%) | zero-skew charge |
  |---|---|---|---|
  | tt | 0.340 / 0.317 | +7.1, +14.4, +2.5 | +0.58 mV a cycle, 1.8 ps |
  | slow_cold | 0.285 / 0.268 | +6.3, -15.7, -21.5 | +6.10 mV a cycle, 22.0 ps |
  | fast_hot | 0.462 / 0.411 | +11.6, +20.4, +11.0 | -7.51 mV a cycle, -17.2 ps |

  With CKC from CK1 and the code-injection caps (commit 8e754e2, the pump itself unchanged),
  `signoff sim` of pumpgain reads:

  | corner | UP / DN gain, mid level (mV/ps) | mismatch mid, high, low (%) | zero-skew charge | gt_pfdcp power |
  |---|---|---|---|---|
  | tt | 0.3395 / 0.3287 | +3.25, +11.81, -2.23 | +0.75 mV a cycle, 2.25 ps | 310 uW |
  | slow_cold | 0.2832 / 0.2744 | +3.18, -34.70, -34.47 | +6.33 mV a cycle, 22.7 ps | 217 uW |
  | fast_hot | 0.4553 / 0.4201 | +8.02, +16.91, +7.58 | -7.69 mV a cycle, -17.6 ps | 444 uW |

  The zero-skew charges match the zero-skew readings of the whole core (+23.0 ps at
  slow_cold, -18.3 ps at fast_hot), so the bench reads the cause of design review R3.
- Cause, read from the steering-switch currents (a dev netlist with a 0 V source in series
  with each of the four switches, same deck, tt): the sink and the source carry 42.1 and
  42.7 uA at DC, but the charge each puts on VG grows with the skew by 41.7 uA (sink, UP
  steps) and only 33.5 uA (source, DN steps). The sink's NMOS switches work in saturation with
  their gates at VDDA, so they hold NS at 0.51 V whatever VG or DUMP do, and the sink delivers
  its DC current. The PMOS switches are in triode, so PS follows VG. During a DN pulse VG rises
  by up to 47 mV, and the charging current of PS (an estimated 80 fF of drain: the four 16.32 um top
  devices and both switches) is taken from the current into VG: the source's current at the
  switch sags to 31 to 36 uA in the middle of the pulse. In UP cycles the reverse happens,
  because PS is pulled down with VG's 86 mV dip during the overlap, and the source's charge on
  VG grows with the skew at 6.5 uA. Within the step's own cycle UP and DN differ by +6.1 % at
  tt, mid level.
- The level spread comes from the step history. DUMP moves +18 mV in a +200 ps step and
  -15 mV in a -200 ps step and returns with a time constant of 4 to 8 ns (a 10 uA follower on
  0.5 pF), and every later cycle shares C(PS) times the DUMP error into VG. The three zero-skew cycles after a step
  therefore carry up to 6 % of the step (after UP steps more than after DN steps), and part of
  it falls into the next step's group.
- The bench cannot judge the high and low levels at slow_cold and fast_hot. The zero-skew
  charge walks VINT by 6 to 8 mV a cycle over the run, so the levels are not at VREF and
  +-4 LSB there. VINT at the samples against VREF (0.711 V at tt, 0.641 V at slow_cold; at
  fast_hot, which does not save VREF, taken as 0.593 VDDA, the ratio of the other two):

  | corner | mid level | high level | low level |
  |---|---|---|---|
  | tt | 0 .. +83 mV | +91 .. +170 mV | -85 .. +2 mV |
  | slow_cold | +55 .. +215 mV | +312 .. +409 mV | +274 .. +400 mV |
  | fast_hot | -228 .. -42 mV | -302 .. -109 mV | -703 .. -591 mV |

- Fix of the bench (91ef324, design review S1): the deck, now written by
  tools/pfdcp_gain_deck.py, re-centres VINT with INT_RST before every step and walks to the
  high and low levels from there, and gtmeas.pump leaves out the cycles across a reset.
  `signoff sim` of pumpgain on 91ef324 (8.2 CPU-minutes a corner, from 5.8) reads the levels
  in order at every corner, and the gains at the levels they name:

  | corner | levels low, mid, high from VREF | mismatch low, mid, high (%) | zero-skew charge |
  |---|---|---|---|
  | tt | -129, -2, +136 mV | +7.10, +5.93, +4.86 | +0.76 mV a cycle, 2.3 ps |
  | slow_cold | -78, +22, +157 mV | +8.49, +7.73, +7.05 | +6.38 mV a cycle, 23.1 ps |
  | fast_hot | -224, -35, +114 mV | +4.84, +2.79, +0.56 | -7.84 mV a cycle, -18.4 ps |

  The old figures of -34.7 % (slow_cold) and +16.9 % (fast_hot) came from levels far off
  their names. The pump itself is unchanged, and pump_match stays unmet: UP is 3 to 8 % above
  DN at every level and corner.

  At slow_cold the OTA's output is then near VDDA and VG leaves the virtual ground by up to
  32 mV, which gives the -35 % figures. Those are not the pump's gain at +-4 LSB. Until the
  zero-skew charge is small, the bench needs VINT re-centred (INT_RST in a both-high window)
  before each walk, or the levels are off at the extreme corners.
- Tried (commit 61fe1e7, reverted in b1f7fa9): a replica-biased source. One source unit and one
  sink unit are joined at REP through always-on copies of the steering switches, and an NMOS
  pair (REP against VREFF) feeds a half-unit PMOS diode whose gate PCP drives the x4 source and
  the replica, with 1.35 pF on REP as the loop's dominant pole (design runs of the stab loop
  broken at the pair's REP input: 69.3, 72.3 and 66.9 deg at tt, slow_cold and fast_hot). With
  the self-cascode source kept, REP sat 53 mV (tt) and 100 mV (slow_cold) below VREFF because
  the source had no room left, and slow_cold read -113 %. With plain 8u/1u source units and a
  4u/1u pair, REP sat within 44 mV of VREFF at every corner, but the gain bench read 5.2, 7.8
  and 5.6 % at mid level (tt, slow_cold, fast_hot), 13.6, -13.8 and 15.1 % worst, zero-skew
  charges of 5.6, 20.7 and -11.1 ps, and 424 uW against 409 at tt, so the DC match does not
  carry over to the pulses. It was not kept because it missed the row as well and the whole
  core was not run with it.
- Open: the pulse-time currents (VG moves -81 / +47 mV during the pulses, the PMOS switch drops
  about 0.12 V at slow_cold) and the dump node's recovery must be matched, not only the DC
  currents. The bench's three zero-skew cycles after a step leave about 0.3 mV of the slowest
  tails to the next step at slow_cold (about 1 % of a 200 ps step), so more cycles a step are
  needed before the bench can judge 1 % there.

## gt_pfdcp: the one-polarity pump, 2 % from one gain (design review S1)
- Seen: the pump's UP and DN gains 3 to 8 % apart (gt_pfdcp: UP and DN gains 3 to 35 % apart,
  above) bend the reading inside every code step. The fix of design review S1 makes every
  residue that the loop uses an UP pulse on the sink.
- Tried first (a working-tree netlist, not committed): the reset NAND waited for B7 through an
  offset delay (B7D), and DN still started on B7, so that DN ran a fixed t_off + t_r and UP
  t_off + t_r plus the residue. `signoff sim` of pumpgain at tt read +7.10, +6.69 and +7.98 %
  (mid, high, low): as before. For a negative residue the source runs alone before A7 arrives,
  and its pulse-time current is not the sink's (PS follows VG through the triode switches), so
  the slope for negative residues is still the source's.
- Built (f8e1c8c): B7 reaches every PFD input as B7D, through one of the line's own starved
  stages (2u/0.13u inverters on a 7u/0.25u footer, 3u x 3u MIM load) on a replica of the line's
  starve bias (half a unit of IB_CP into a diode stack at the line's current density). A DC
  bleed, a PMOS mirror of PCP, runs into VG while the integrator is free and into DUMP under
  HOLD (PD, CALS, INT_RST). The residue then moves VINT through the sink alone as long as it
  lies above -t_off, and DN carries only the reset overlap. The offset delay reads 134, 186 and
  102 ps at tt, slow_cold and fast_hot (the wake deck with a measure of B7 to B7D, design runs
  at three corners): it follows the process as a gate delay, not the line's code step, whose
  sum stays within 8 % over the corners. The bleed's mean charge is fixed by its mirror ratio,
  so the static offset moves with t_off (about +-50 ps over the corners; untrimmed, and the
  skew rows subtract it).
- Figures (`signoff sim` of pumpgain at tt, steps now +-30, +-60 and +-90 ps, inside the
  loop's residues): with the bleed at 0.14 of a PCP unit, the zero-skew charge was -48.8 ps a
  cycle and the mismatch -1.78, -2.50, -1.75 % (mid, high, low); at 0.10 of a unit (f8e1c8c)
  the zero-skew charge is +1.41 ps and the mismatch -2.31, -1.95, -1.88 %, against +5.93,
  +4.86, +7.10 % before. pump_match is still unmet at tt.
- Cause of the 2 % left: the charge is now a smooth curve in the residue, steeper at short
  sink-alone times. The source still switches onto VG for the reset overlap, just after the
  sink has run alone, and VG has sagged by then in proportion to the sink's charge; PS follows
  VG through the triode switches, so the overlap charge grows with the residue. The old
  failure's cause thus remains, about a sixth as large.
- The decision bench (benches/blocks/pfdcp_decide.sp, now measuring against the bleed's ramp)
  at slow_cold on f8e1c8c: VINT at the decision off its settled value by 0.143 LSB at worst
  (0.064 before) and settled 129 ps after CKC in the worst cycle (190 ps before it, before),
  because the pulse now ends t_off later. The decision then sees part of the last step, which
  changes the loop's noise shaping but not its mean.
- The wake row (pfd_wake_pairing) read the first cycle's UP - DN, which now carries the
  offset delay. With B7 to B7D (at 0.6 V) subtracted it read 106.73, 114.63 and 101.23 ps at
  tt, slow_cold and fast_hot (design runs of `signoff sim`), over 110 at slow_cold, because
  the PFD's two inputs no longer have the same edges. The deck now takes the first cycle's
  UP - DN less the third's (settled) plus the applied 100 ps: 96.98, 97.59 and 96.10 ps on
  bc9f4d2, so the row again reads whether the first cycle pairs as a settled one does.
- In the loop at tt (tdc bench on f8e1c8c) the model reads 8 to 14 ps above the transistors at
  all three skews, about 8 ps further than on the old pump (doc/runs.md, the pump of design
  review S1 at tt); about 2.5 ps of it is the code injection, whose steps now reach VG during
  the reset overlap, and the offset stage's delay moves by about 0.17 ps for each ps of B7's
  edge time, which differs between the gain bench's 80 ps source and gt_dline's output driver.
- Open: pump_match at tt, slow_cold and fast_hot; the source's overlap charge must stop
  depending on VG's sag (a DUMP that follows VG, or the overlap moved off the source); A7 and
  B7 buffered alike before the PFD and the offset stage, so that the gain bench's offset is the
  loop's; the injection steps moved after the reset overlap; and the offset delay would track
  better as a difference of two line stages.

## gt_dline: the select-latch enable read the skew
- Seen: the first whole-core runs with the select latches (tdc bench at tt, schematic) kept
  every frame on two adjacent codes but read -5.65 ps at -150 ps and +9.76 ps at +150 ps. Saved
  A7 and B7 edges of the +150 ps run showed the line's own difference 7.8 ps (code 5) and 6.3 ps
  (code 6) short of the direct steps of the cal run, and dline_direct with CLK2 150 ps late
  moved A7 - B7 by -5.4 to -8.3 ps at tt, against -1.1 to -1.4 ps before the latches.
- Cause: the latch enable was one NAND4 on A7, B7, rx1 and rx2. Whichever input arrives last
  switches the gate's output, so it alone carries the Miller charge, and the later path is
  loaded more by an amount that follows the skew. The injection's timing was ruled out by a
  block run with the injection toggling against one held still (0.9 mV a toggle pair, the
  same with 0.5 and 1 um drivers).
- Fix: the enable is a NOR4 of matched inverters on A7, B7 and the two receivers (the CK1 inverter
  and its dummy), so each path node sees one plain inverter. dline_direct at +150 ps now moves
  A7 - B7 by -1.35 to -1.43 ps, as the line did before.

  core was not run with it. The switch currents above explain why: the replica matched the DC
  currents, and the loss is in the pulse.
- Tried on dev netlists of gt_pfdcp (the gain deck as signoff writes it, which reproduced the
  `signoff sim` figures exactly; none kept, the schematic is unchanged):

  | attempt | tt mid, high, low (%) | slow_cold mid, high, low (%) | fast_hot mid, high, low (%) | zero-skew charge tt, slow_cold (ps) | power tt |
  |---|---|---|---|---|---|
  | A: dump follower driven from VG, four times its current (40 uA) | +4.80, +3.67, +4.54 | +6.33, -35.4, -49.6 | +2.10, +3.11, +2.42 | 10.3, 27.3 | 352 uW |
  | B: as A with the follower on VREF | +3.30, +6.26, +3.55 | +3.81, -70.8, -65.1 | not run | 7.4, 25.2 | 350 uW |
  | C: as A, a PMOS cascode (16u/0.2u) between source and switches, gate held at PCP - 0.2 V by an ideal source (diagnosis only) | +5.26, +5.35, +5.03 | not run | not run | 3.2 | 349 uW |
  | D: as A, source units twice as wide, the cascode biased by a 0.5u/0.2u diode on a x1 sink copy, 6u switches | +8.59, +8.81, +8.20 | +10.3, -22.7, -54.0 | not run | 3.3, 32.6 | 363 uW |
  | E: as D, cascode bulk on its source, 0.5u/0.35u diode | +6.55, +6.66, +6.46 | +9.20, -19.1, -24.1 | not run | -1.8, 27.3 | 360 uW |
  | F: as D without the cascode, the PMOS-switch drivers pulled down to the diode's node so the switches work in saturation, as the NMOS pair does | fit failed | fit failed | not run | not fitted | |
  | G: as D with the cascodes after the switches (one on the VG side, one on the DUMP side) | fit failed | +25.2, +25.5, +111.8 | not run | not fitted, -43.8 | 220 uW (slow_cold) |

  A faster follower removes most of the level spread at tt (A and B) and fast_hot (A),
  because DUMP is back within a cycle, but slow_cold's mid level got worse, the zero-skew
  charge grew at tt and slow_cold (2.3 to 10.3 ps and 22.7 to 27.3 ps) and gt_pfdcp took
  42 uW more at tt and 77 uW more at fast_hot, so it does not help at every corner. A cascode
  ahead of the switches (C, D, E) left PS fixed but not the node between cascode and switches,
  which still follows VG
  through the triode switches, and at slow_cold the source then had only 0.14 to 0.20 V
  (source current 31.2 to 31.7 uA against the sink's 33.2). In F the pull-downs, with their
  sources on a 0.3 to 0.45 V node, brought the VG switch's gate only to 0.70 V (tt) and 0.61 V
  (slow_cold) within a zero-skew pulse, while the dump switch was already off, so the source
  had nowhere to go (a whole run with 1u pull-downs, 103 ns runs with 4u pull-downs). G put
  the charge of the node between switch and cascode on VG at every pulse.
- Open: the source must deliver its DC current at pulse time, which needs PS held as NS is.
  The next step is F with a driver built for it: a stiff low rail (its own decoupling and a
  diode copy that tracks |Vth| of the switch), pull-downs driven from VDDA-level gates of their
  own, and make-before-break kept on the PMOS pair, with the source's headroom at slow_cold
  (0.43 V from VDDA to VREF) shared between source, switch saturation and VG's excursion.
  The dump follower of A, the zero-skew charge and the bench's re-centring come after it.

## gt_dline layout: extracted stages twice as slow, receivers stuck
- Seen: signoff/gt_dline.toml, dline bench on the extracted block: sum 545.7 ps at fast_hot
  (327.5 on the schematic), A7 high 3.51 ns of each 4 ns cycle at tt, so the steps from D = 4 on
  are lost, and no receiver pulse at slow_cold. A stage takes about 176 ps from pa0 to pa1 at
  tt against 90 ps on the schematic. The cal bench with the extracted block (gigtick.toml
  with its layout key, not committed) stopped in Pa(7) at tt, with Pa(0) 2901 ps and about
  79 ps a cell (near 550 ps for the sum), and found no receiver pulse at slow_cold.
- Cause: the one-row slot layout puts every inverter output on a metal3 column across the whole
  wiring channel (22 tracks, about 18 um) beside its input and source columns. This gives about
  21 fF on each pa_k and pb_k and 15 fF on each ax_k and bx_k, about as much as the designed
  load of the node. The stretch node xs1 carries 13.6 fF beside its 1.95 um cap, so the
  stretch outlasts the cycle at slow_cold. A first placement also ran A7 beside IB_DL for the
  whole row (47 fF of coupling into the starve diode node).
- Fix so far: the bias lines run on metal4 tracks of their own over the nMOS row, and A7, B7,
  EN, ENB, rx1 and rx2 each keep a blank track beside them, so that coupling is gone. A wider
  or narrower track pitch (1.2 or 0.5 um) moved the stage delay by under 5 %. The wire load
  itself is still open. It needs a denser cell with short drain wires (pMOS and nMOS of an
  inverter side by side, the channel only between cells) or a schematic retuned for the
  drawn load (delay and stretch caps), so gt_dline stays on its schematic in gigtick.toml.

## pfdwake bench: no CKC edge in CI
- Seen: the CI run of e32df43 stopped at the pfdwake bench at every corner: "the measure
  ckc_ps found nothing", so pfd_wake_pairing had no value.
- Cause: the deck tied the new CK1 input of gt_pfdcp low, so CKC never rose, and its CKC delay
  still triggered on B7.
- Fix: CK1 is driven 0.9 ns before A7 and saved, and the delay reads CK1 to CKC. Design runs
  (tools/gtsim): first UP - DN 101.6, 98.3 and 102.3 ps at tt, slow_cold and fast_hot, CKC
  276.6 ps after CK1 at tt.

## Whole-core runs at a looser reltol: the slow_cold +150 ps frame moves
- Seen: the tdc runs from the operating point with fixed registers (design runs, schematic,
  gt_osc extracted): at reltol 3e-3 and trtol 20 every word at tt was unchanged and the runs
  took 39 % fewer time points, but at slow_cold the +150 ps frame read RAW 256 against 246 at
  reltol 1e-3 (about +22 ps) and the -150 ps frame 110 against 108. The +150 ps frame alone
  read 256 at reltol 3e-3, 251 at 2e-3 and 246 at 1e-3 and at 3e-4. trtol 20 at reltol
  1e-3 left it at 246.
- Cause, not traced further: the share of code 6 at +150 ps went from one cycle in 8 to one
  in 3, so the error is in the charge integrated every cycle, not in one decision. At
  slow_cold the loop balances against the pump's large zero-skew charge (about 23 ps, design
  review R3), which comes from UP and DN overlapping through the PFD reset, and a looser
  reltol most likely integrates those short overlapping pulses less exactly. tt, with a
  small zero-skew charge, kept every word.
- Fix: the whole-core deck keeps reltol 1e-3, the loosest setting whose slow_cold frames agree
  with those at 3e-4. The saving that reltol 3e-3 would give is not taken (doc/runs.md).

## cal bench: share figures moved by the step cap
- Seen: with only the cal deck's step cap changed (10 ps to a 100 ps print step), share5 at tt
  moved from +1.57 to -0.66 % (2.2 points) and share3 at slow_cold from +0.83 to +1.58 %
  (signoff sim, nominal, the merge of the new starve mirror with the drawn gt_osc).
- Cause: the runs did not resolve the shares. A select change kicked the starve bias inside the
  one transient, and each period was the mean of 5 laps two laps later, with 6 or 7 laps in a
  window at slow_cold. Each Delta(D) was one edge pair. Gear at reltol 1e-4 with the default
  charge tolerance (chgtol 1e-14 C, far above reltol times the charge of a few-fF node) left
  the step to the cap, and in short design runs at slow_cold its periods moved by 4 to 10 ps
  between a 10 and a 100 ps cap, and by 5 ps between 10 and 5 ps.
- Fix: each setting runs from its own operating point in one ngspice run (alterparam and reset
  keep the mismatch draw), Delta(D) is the mean of four CLK1 edges after three, each period the
  mean of an even number of laps, at least 16, after two, and the transients use trapezoidal
  integration with the 10 ps cap, which at slow_cold reads the periods of gear with a 5 ps cap
  within 0.3 ps (doc/runs.md). reltol 1e-3, tried for time, let the periods wander by 40 ps
  from lap to lap.
- Also seen: the first oscillator setting's 52 ns gave Pa(0) 15 laps at slow_cold with the
  drawn gt_osc (2.79 ns a lap). It now runs 62 ns, and every later setting 21 periods of the
  one before.

## cal bench: three shares outside 1 % at tt
- Seen: with the settled cal deck, share1, share5 and share7 read -1.32, +1.20 and -1.11 % at tt
  (nominal), while every share at slow_cold is within 0.4 % (design runs in doc/runs.md).
  Halving the step cap and the tolerances moves them by at most 0.11 point, so they are the
  circuit's.
- Cause, as far as traced: cell 1 is on the direct side. Its direct step is 98.49 ps against
  96.29 to 96.74 ps for cells 2 to 7, while its oscillator step (97.54 ps) is within 0.5 ps of
  the others' mean (97.03 ps). Cell 1 is the first starved cell after stage 0, so in direct mode
  its input edge comes from the receiver through stage 0, in oscillator mode from OSC_IN's mux;
  stage 0 does not make the two edges alike at tt. Cells 5 and 7 are on the oscillator side,
  mostly in path a: Pa(5) - Pa(4) is 49.61 ps against a mean of 48.39 ps for the other cells,
  and Pa(7) - Pa(6) is 46.84 ps against 48.85 ps, while their path-b steps (48.29 and 49.02 ps)
  are within 0.6 ps of the others' mean, and their direct steps are ordinary. Neither the
  starve-bias kick (every setting now starts settled, and its laps agree from the first one)
  nor the integration explains them. The edge shape at A7 with cell 7 starved, and what in path
  a differs from path b at cell 5, were not traced further.
- Also seen: at fast_hot (signoff sim, 3 mismatch samples) share4 reads +1.37 and +1.35 % in
  samples 1 and 2, +0.27 % in sample 3 and +0.97 % nominal, and share5 +1.08 % in sample 3;
  every other value is within 0.84 %. The halving test was not run at fast_hot, and these were
  not traced.
- Fix: none yet; the share rows stay pending with these figures.

## Logic bench: a clock pulse behind the gate at the PD edge
- Seen: tests/test_logic.sv, first run: the check that no clock edge passes the gates in
  power-down failed once, in the case with PD in a calibration window.
- Cause: the bench raised PD a whole number of REFCLK periods after a REFCLK rise, so PD and
  the clock rose at the same instant and the gate passed that pulse with the enable latched
  before. Every flop behind the gate is reset by PD at the same moment, so the pulse is
  harmless.
- Fix: the bench raises PD off the CLK1 and REFCLK edges. The gates are unchanged.

## Logic bench: the oscillator stopped in the wrong setting
- Seen: tests/test_logic.sv, first run: the watchdog case stopped the oscillator in setting 3
  instead of 4, and the abort came 0.97 ms after the stop.
- Cause: the wait for the setting was bounded at 2 ms, while four settings take about 2.9 ms
  with the model's periods.
- Fix: the wait is bounded at 1.2 ms a setting, and the bench checks that the setting started.


## Model: a reversal at the code-4 point at tt
- Seen: `signoff sim signoff/gigtick.toml model --corner tt --samples 0` on commit b7afc71
  (model with parameters from the schematic block runs, gt_osc extracted): reversals = 1, the
  reading 49.29 ps at a skew of 46 ps and 48.98 ps at 47 ps; inl_cal_ps = 0.89 at 48 ps.
  At 47 ps the loop holds code 4 in every cycle of all 64 frames, and at 46 ps it uses codes 3,
  4 and 5.
- Cause: the pump bench's zero-skew charge falls with VINT (1.32, 0.66 and -0.17 mV a cycle at
  -53, +29 and +142 mV from VREF), which the model carries as a leak of -0.74 fF. A leaky
  integrator can balance near a code point without toggling, so the reading sticks at Delta(4)
  over a few ps and jumps on each side. The same parameters with leak_ff = 0 (model sweep alone)
  read no reversal and 0.81 ps.
- Open: the leak is taken from the intercepts of the level fits, extrapolated from steps of 50
  to 200 ps, and is the least certain parameter. The fix belongs with the pump (row pump_match,
  design review S1): a zero-skew charge that does not depend on the VINT level.

## Flow: OpenROAD stopped in global routing (DRT-9419)
- Seen: flow/run.sh on gt_conv, first run: the 5_1_grt step stopped with
  "[ERROR DRT-9419] Inst rebuffer4432 not found in insts_set_" while repair_timing ran on
  global-route parasitics, after about 1,300 repair passes against a setup miss of 5.9 ns.
- Cause: an OpenROAD fault in the incremental global routing after repair_timing inserts and
  removes buffers. The stock flow runs that repair unless told not to.
- Fix: flow/config.mk sets SKIP_INCREMENTAL_REPAIR = 1. Timing is still repaired after clock
  tree synthesis, and the routed STA of flow/sta.tcl judges the result, so a miss left by the
  skipped repair shows in the bench's slack figures.

## gt_conv: setup missed by 5 ns at the slow Liberty
- Seen: flow/run.sh on gt_conv as the top (flow branch after 6754b87, routed, SPEF, 5 % derate):
  setup_slow_ns = -5.053 (total -207 ns) at slow_1p08V_125C, setup_fast_ns = +0.164 at
  fast_1p32V_m40C, -1.76 ns at the typical Liberty. Hold is met (+0.196 and +0.061 ns).
- Cause: step_sum_next adds the d_k of every set bit of the sampled code, seven 16-bit terms,
  in one CLK1 cycle. After the clock tree the path from a d_k register to step_sum[18] takes
  8.7 ns of logic at the slow Liberty (about 30 gates) against the 4 ns period.
- Fix: the selected d_k are added as a registered tree (pairs, pairs of pairs, the step sum),
  and the d_k sum for the offset in the same stages, which settle during the wake sequence
  after a load. Each frame's sum starts at -24 sum d_k, because the word's subtract and its
  saturation took 4.0 ns of logic at slow (-0.66 ns) in one stage. Words now leave 5 cycles
  after their frame instead of 3. The flow bench on 73875c2 reads -1.410 ns at slow
  (doc/runs.md, logic timing). Its worst path has 0.97 ns of gates and 33 sg13g2_buf_1 in
  series (4.07 ns), which the setup repair after the clock tree grew on a path that had
  +2.75 ns slack on the synthesised netlist, while it kept trying to repair CALS, an output
  it cannot mend. Before any wire the accumulator's add into acc[24] still misses by 0.47 ns
  at slow. Not fixed yet (three attempts used): a setup repair without BufferMove
  (SETUP_REPAIR_SEQUENCE) and the accumulator and quad-sum adds split by a registered carry.

## Flow: the clock tree builder crashed on the gated clocks
- Seen: flow/run.sh on gigtick_logic, first run: clock_tree_synthesis stopped with signal 11
  in sta::Sta::checkFanoutPreamble. The same run without the two -combinational generated
  clocks on the PD clock gates' outputs (CLK1_GATED, REFCLK_GATED) built the tree.
- Cause: an OpenROAD fault with generated clocks on inner pins at clock tree synthesis.
- Fix: flow/constraint.sdc creates those clocks only when clock_tree_built is set, which
  flow/sta.tcl does before it reads the SDC. It finds each gate through its enable latch's
  output net, because synthesis built the CLK1 gate as a NAND and an inverter, and the tree
  builder cloned that inverter, so the net clk1_gated is gone from the routed netlist. The flow itself repairs with the gated clocks'
  latency taken through the enable latch, which is the pessimistic side.

## Flow: SDC stopped on a bus pattern of a missing port
- Seen: the first gigtick_logic run stopped at read_sdc with "stoi" on
  `get_ports -quiet {... DK_IN[*]}`; DK_IN is a port of gt_conv, not of gigtick_logic.
- Cause: OpenSTA parses the bus index of a pattern that matches no port and fails, -quiet or not.
- Fix: the pattern is DK_IN* without the index.

## gigtick_logic: controls to the core late at the slow Liberty
- Seen: flow bench on gigtick_logic (flow branch at 0722e9e, routed STA rerun with the SDC
  that finds the gates through their latches): CALS, INT_RST and the other controls to the
  analog core miss their 1 ns output budget by up to 0.90 ns at slow_1p08V_125C. The worst
  setup slack, -5.27 ns, is still the d_k sum of gt_conv (from u_conv.dk[0]).
- Cause: the output delay counts from the CLK1 port with no latency, while the registers see
  CLK1 after about 1.15 ns of clock tree and gate.
- Fix: none yet. The port budgets should count from the mean clock arrival at the registers
  (signoff's at_mean_arrival, sourced again after the tree is built), and the budget to the
  core then be checked against the core's own CLK1 path.
