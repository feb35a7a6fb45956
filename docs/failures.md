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
