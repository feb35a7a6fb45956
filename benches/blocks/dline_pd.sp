* gt_dline and gt_osc in power-down: PD = 1, CLK1 and CLK2 running (80 ps edges through 200 ohm),
* gt_bias sources nothing (IB_DL open). Each block on its own VDDA source; supply current averaged
* over the last 12 ns of a 40 ns transient (a transient, so every node has settled from its start).
.option method=gear reltol=1e-4
vdd VDDA 0 {vdd}
vdo VDDO 0 {vdd}
vss VSSA 0 0
vc1 c1s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc1 c1s CLK1 200
vc2 c2s 0 pulse(0 {vdd} 1.2n 80p 80p 1.92n 4n)
rc2 c2s CLK2 200
vpd PD 0 {vdd}
vcals CALS 0 0
vcpath CPATH 0 0
vq Q 0 {vdd}
vcs CSEL 0 0
ven OSC_EN 0 0
xdl VDDA VSSA PD CLK1 CLK2 OSC_IN CALS CPATH Q Q Q Q Q Q Q CSEL CSEL CSEL CSEL CSEL CSEL CSEL IB_DL A7 B7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline
xosc VDDO VSSA PD OSC_EN CPATH A7 B7 OSC_IN OSC_DIV gt_osc
xla1p la1 A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xla1n la1 A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlb1p lb1 B7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlb1n lb1 B7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.save i(vdd) i(vdo)
.tran 20p 40n
.control
run
meas tran idl avg i(vdd) from=28n to=40n
meas tran ios avg i(vdo) from=28n to=40n
let dl_na = -idl*1e9
let osc_na = -ios*1e9
echo "dline_pd_na = $&dl_na"
echo "osc_pd_na = $&osc_na"
.endc
.end
