* gt_dline block bench: direct delays Delta(D) = t(A7 rise) - t(B7 rise), D = 0..7, tau per cell, power
.option method=gear reltol=1e-4
vdd VDDA 0 {vdd}
vss VSSA 0 0
ib VDDA IB_DL {40u*vdd/1.2}
vc1 c1s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc1 c1s CLK1 200
vc2 c2s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc2 c2s CLK2 200
vpd PD 0 0
vcals CALS 0 0
vcpath CPATH 0 0
vosc OSC_IN 0 0
* thermometer Q: Qk goes high at the start of code k (t = 8k ns + 2.5 ns)
vq1 Q1 0 pwl(0 0 10.5n 0 10.58n {vdd})
vq2 Q2 0 pwl(0 0 18.5n 0 18.58n {vdd})
vq3 Q3 0 pwl(0 0 26.5n 0 26.58n {vdd})
vq4 Q4 0 pwl(0 0 34.5n 0 34.58n {vdd})
vq5 Q5 0 pwl(0 0 42.5n 0 42.58n {vdd})
vq6 Q6 0 pwl(0 0 50.5n 0 50.58n {vdd})
vq7 Q7 0 pwl(0 0 58.5n 0 58.58n {vdd})
vcs CSEL 0 0
xdut VDDA VSSA PD CLK1 CLK2 OSC_IN CALS CPATH Q1 Q2 Q3 Q4 Q5 Q6 Q7 CSEL CSEL CSEL CSEL CSEL CSEL CSEL IB_DL A7 B7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline
* loads: two inverter inputs on each output (PFD and oscillator)
xla1p la1 A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xla1n la1 A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xla2p la2 A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xla2n la2 A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlb1p lb1 B7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlb1n lb1 B7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlb2p lb2 B7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlb2n lb2 B7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcwa A7 0 cparasitic c=2f
xcwb B7 0 cparasitic c=2f
.tran 10p 65n
.control
run
let vh = v(VDDA)[0]/2
let vdv = v(VDDA)[0]
meas tran ta0 when v(A7)=$&vh rise=2
meas tran tb0 when v(B7)=$&vh rise=2
let delta0_ps = (ta0 - tb0)*1e12
echo "delta0_ps = $&delta0_ps"
meas tran ta1 when v(A7)=$&vh rise=4
meas tran tb1 when v(B7)=$&vh rise=4
let delta1_ps = (ta1 - tb1)*1e12
echo "delta1_ps = $&delta1_ps"
meas tran ta2 when v(A7)=$&vh rise=6
meas tran tb2 when v(B7)=$&vh rise=6
let delta2_ps = (ta2 - tb2)*1e12
echo "delta2_ps = $&delta2_ps"
meas tran ta3 when v(A7)=$&vh rise=8
meas tran tb3 when v(B7)=$&vh rise=8
let delta3_ps = (ta3 - tb3)*1e12
echo "delta3_ps = $&delta3_ps"
meas tran ta4 when v(A7)=$&vh rise=10
meas tran tb4 when v(B7)=$&vh rise=10
let delta4_ps = (ta4 - tb4)*1e12
echo "delta4_ps = $&delta4_ps"
meas tran ta5 when v(A7)=$&vh rise=12
meas tran tb5 when v(B7)=$&vh rise=12
let delta5_ps = (ta5 - tb5)*1e12
echo "delta5_ps = $&delta5_ps"
meas tran ta6 when v(A7)=$&vh rise=14
meas tran tb6 when v(B7)=$&vh rise=14
let delta6_ps = (ta6 - tb6)*1e12
echo "delta6_ps = $&delta6_ps"
meas tran ta7 when v(A7)=$&vh rise=16
meas tran tb7 when v(B7)=$&vh rise=16
let delta7_ps = (ta7 - tb7)*1e12
echo "delta7_ps = $&delta7_ps"
meas tran t1 when v(CLK1)=$&vh rise=2
let lat_ps = (tb0 - t1)*1e12
echo "latency_b7_code0_ps = $&lat_ps"
let sum_ps = (ta7 - tb7 - ta0 + tb0)/2*1e12
echo "sum_ps = $&sum_ps"
meas tran ia avg i(vdd) from=9n to=57n
let pw = -ia*vdv*1e6
echo "power_uw = $&pw"
meas tran tf2 when v(A7)=$&vh fall=3
meas tran tr2 when v(A7)=$&vh rise=3
let hi = (tf2-tr2)*1e9
echo "a7_high_ns = $&hi"
.endc
.end
