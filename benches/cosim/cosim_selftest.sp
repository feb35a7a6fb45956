cosim_selftest: gt_conv co-simulated with no transistors (first line dropped by tools/gtsim)
.include benches/cosim/gt_conv_cosim.spice
.model gt_conv_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["../../cosim/gt_conv_cosim.vvp" "+dk1:2400" "+dk2:2450"
+ "+dk3:2500" "+dk4:2550" "+dk5:2600" "+dk6:2650" "+dk7:2700"]

* Stimulus: ideal sources through 200 ohm with 80 ps edges (no analog block is fed here).
Vclk clk1s 0 PULSE(0 {vdd} 1n 80p 80p 1.92n 4n)
Rclk clk1s clk1 200
Vpd pds 0 PWL(0 0 1.0u 0 1.00008u {vdd} 1.1u {vdd} 1.10008u 0)
Rpd pds pd 200
Vq1 q1 0 {vdd}
Vq2 q2 0 {vdd}
Vq3 q3 0 {vdd}
Vq4 q4 0 {vdd}
Vq5 q5 0 {vdd}
Vq6 q6 0 0
Vq7 q7 0 0
* Loads: about one logic input each.
Cclk clk1 0 5f
Cpd pd 0 5f

Xlogic clk1 pd q1 q2 q3 q4 q5 q6 q7 int_rst cals cs1 cs2 cs3 cs4 cs5 cs6 cs7 cpath osc_en
+ gt_conv_cosim

.csparam vhalf={vdd/2}
.control
tran 20p 1.8u
* INT_RST: high from the operating point on (intrst_op_v, with {vdd});
* falls at the falling CLK1 edge after the 32nd rise from the release of RST_N (the d_k load
* restarts it one rise later here: 1.06 + 32 * 4 + 2 = 131.06 ns) and, after the PD pulse
* (PD falls at 1.10004 us), after the 32nd rise from 1.10106 us: 127.0 ns after PD.
let rst_rel = v(int_rst) / vhalf
let intrst_op_v = v(int_rst)[0]
meas tran t1 when rst_rel=1 fall=1
meas tran t2 when rst_rel=1 fall=2
let intrst_fall_ns = t1 * 1e9
let intrst_wake_ns = (t2 - 1.10004e-6) * 1e9
print intrst_op_v intrst_fall_ns intrst_wake_ns
meas tran cals_max max v(cals)
meas tran oscen_max max v(osc_en)
.endc
.end
