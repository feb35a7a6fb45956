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
