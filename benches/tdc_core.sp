* gigtick tdc core run: the whole analog core with the conversion logic co-simulated
.include spice/gt_core.spice
.include benches/cosim/gt_conv_cosim.spice
.model gt_conv_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=[@SIMARGS@]
.param skew=@SKEW@
* Keep trap at reltol 1e-3, because a looser one moves the slow_cold frames (doc/benches.md).
.option method=trap reltol=1e-3 klu
* Start from the operating point: the bias is up, and in PD the core sits in its PD state.
vdda vdda 0 {vdd}
vpd pds 0 @PD@
rpd pds pd 200
vc1 c1s 0 pulse(0 {vdd} 2n 80p 80p 1.92n 4n)
rc1 c1s clk1 200
vc2 c2s 0 pulse(0 {vdd} {2n+skew} 80p 80p 1.92n 4n)
rc2 c2s clk2 200
xlogic clk1 pd q1 q2 q3 q4 q5 q6 q7 int_rst cals cs1 cs2 cs3 cs4 cs5 cs6 cs7 cpath osc_en
+ gt_conv_cosim
xcore vdda 0 pd clk1 clk2 cals cpath cs1 cs2 cs3 cs4 cs5 cs6 cs7 osc_en int_rst
+ q1 q2 q3 q4 q5 q6 q7 oscdiv vint vref gt_core
* the pad and flop inputs the macro's pins and the logic present
xwc1 clk1 0 cparasitic c=5f
xwc2 clk2 0 cparasitic c=5f
xwod oscdiv 0 cparasitic c=2f
.save v(clk1) v(vint) v(vref) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(int_rst) i(vdda)
.csparam vddv={vdd}
.tran 100p @STOP@
.control
set wr_singlescale
set wr_vecnames
run
* analog supply power while converting: mean VDDA current from PFROM to the end
meas tran iavg avg i(vdda) from=@PFROM@ to=@STOP@
let power_mw = -iavg*vddv*1e3
echo "power_mw = $&power_mw"
wrdata core.txt v(clk1) v(vint) v(vref) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(int_rst)
.endc
.end
