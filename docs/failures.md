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
