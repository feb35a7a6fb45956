* gt_osc bench: the oscillator looped through a stand-in path, prescaler ratio at the end of 70 ns
.option method=gear reltol=1e-4
vdd VDDA 0 {vdd}
vss VSSA 0 0
vpd pds 0 0
rpd pds PD 200
vcp cps 0 0
rcp cps CPATH 200
vb7 b7s 0 0
rb7 b7s B7 200
ven ens 0 pwl(0 0 2n 0 2.08n {vdd})
ren ens OSC_EN 200
xosc VDDA VSSA PD OSC_EN CPATH A7 B7 OSC_IN OSC_DIV gt_osc

* stand-in path: four inverters from OSC_IN to A7, about a regenerated line's code-0 delay
xp1p p1 OSC_IN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xp1n p1 OSC_IN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp2p p2 p1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xp2n p2 p1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp3p p3 p2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xp3n p3 p2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xp4p A7 p3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xp4n A7 p3 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcwi OSC_IN 0 cparasitic c=4f
xcwa A7 0 cparasitic c=8f

* PFD input on A7, logic input on OSC_DIV
xlap la A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlan la A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xldp ld OSC_DIV VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldn ld OSC_DIV 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.save v(A7) v(OSC_IN) v(OSC_DIV)
.tran 5p 70n
.control
run
let vh = v(VDDA)[0]/2

* prescaler period at the end, laps over the same stretch
meas tran div3 when v(OSC_DIV)=$&vh rise=3
meas tran div4 when v(OSC_DIV)=$&vh rise=4
meas tran lap0 when v(A7)=$&vh rise=1 td=$&div3
meas tran lap8 when v(A7)=$&vh rise=9 td=$&div3
let lap = (lap8 - lap0) / 8
let lap_ps = lap * 1e12
let ratio = (div4 - div3) / lap
echo "lap_ps = $&lap_ps"
echo "div_ratio = $&ratio"
.endc
.end
