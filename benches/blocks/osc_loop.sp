* gt_osc block bench: the oscillator looped through gt_dline path a, Pa(0) then Pa(7)
* CALS = 1, CPATH = 0; CSEL all 0 for 0..30 ns, all 1 from 31 ns; OSC_EN high 2..28 ns and 33..60 ns.
* Prints the period over 5 laps after 6 laps of start, laps in the first 20 ns, and OSC_DIV edges.
.option method=gear reltol=1e-4
vdd VDDA 0 {vdd}
vss VSSA 0 0
ib VDDA IB_DL {40u*vdd/1.2}
vc1 c1s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc1 c1s CLK1 200
vc2 c2s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc2 c2s CLK2 200
vpd PD 0 0
vcals CALS 0 {vdd}
vcpath CPATH 0 0
vq Q 0 0
vcs CSEL 0 pwl(0 0 30n 0 30.08n {vdd})
ven OSC_EN 0 pwl(0 0 2n 0 2.08n {vdd} 28n {vdd} 28.08n 0 33n 0 33.08n {vdd})
xdut VDDA VSSA PD CLK1 CLK2 OSC_IN CALS CPATH Q Q Q Q Q Q Q CSEL CSEL CSEL CSEL CSEL CSEL CSEL IB_DL A7 B7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline
xosc VDDA VSSA PD OSC_EN CPATH A7 B7 OSC_IN OSC_DIV gt_osc
* PFD load on A7, B7: two inverter inputs
xla1p la1 A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xla1n la1 A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlb1p lb1 B7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlb1n lb1 B7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* logic input on OSC_DIV
xldp ld OSC_DIV VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldn ld OSC_DIV 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.save v(VDDA) v(A7) v(B7) v(OSC_IN) v(OSC_DIV) v(xosc.b) v(xosc.d) v(OSC_EN)
.tran 10p 60n
.control
run
let vh = v(VDDA)[0]/2
meas tran r6 when v(A7)=$&vh rise=6
meas tran r11 when v(A7)=$&vh rise=11
let p0 = (r11-r6)/5*1e12
echo "pa0_ps = $&p0"
meas tran nl0 when v(A7)=$&vh rise=1
meas tran ws when v(A7)=$&vh rise=6 td=33n
meas tran we when v(A7)=$&vh rise=11 td=33n
let p7 = (we-ws)/5*1e12
echo "pa7_ps = $&p7"
meas tran b6 when v(xosc.b)=$&vh rise=6
meas tran b6f when v(xosc.b)=$&vh fall=6
let wb = (b6f-b6)*1e12
echo "bwidth0_ps = $&wb"
meas tran dv1 when v(OSC_DIV)=$&vh rise=1
meas tran dv2 when v(OSC_DIV)=$&vh rise=2
let pdiv = (dv2-dv1)*1e12
echo "pdiv_ps = $&pdiv"
wrdata osc_loop.txt v(A7) v(OSC_IN) v(OSC_DIV) v(OSC_EN)
.endc
.end
