* gt_osc bench: the oscillator looped through a stand-in path, prescaler ratio after about 40 laps
.option method=gear reltol=1e-4 klu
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

* stand-in path: eight inverters loaded with a MIM each; the loop must be about as long as through
* the line at code 0 (a four-inverter path lets the extracted block's pulse die in two laps)
.subckt stage in out VDDA
xsp out in VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xsn out in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsc out 0 cap_cmim w=1.5u l=1.5u m=1
.ends
xs1 OSC_IN p1 VDDA stage
xs2 p1 p2 VDDA stage
xs3 p2 p3 VDDA stage
xs4 p3 p4 VDDA stage
xs5 p4 p5 VDDA stage
xs6 p5 p6 VDDA stage
xs7 p6 p7 VDDA stage
xs8 p7 p8 VDDA stage
xbp A7 p8 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbn A7 p8 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcwi OSC_IN 0 cparasitic c=4f
xcwa A7 0 cparasitic c=8f

* PFD input on A7, logic input on OSC_DIV
xlap la A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xlan la A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xldp ld OSC_DIV VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldn ld OSC_DIV 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.save v(VDDA) v(A7) v(OSC_IN) v(OSC_DIV)
.tran 5p 140n
.control
run
let vh = v(VDDA)[0]/2

* prescaler period after about 40 laps, laps over the same stretch
meas tran div2 when v(OSC_DIV)=$&vh rise=2
meas tran div3 when v(OSC_DIV)=$&vh rise=3
meas tran lap0 when v(A7)=$&vh rise=1 td=$&div2
meas tran lap8 when v(A7)=$&vh rise=9 td=$&div2
let lap = (lap8 - lap0) / 8
let lap_ps = lap * 1e12
let ratio = (div3 - div2) / lap
echo "lap_ps = $&lap_ps"
echo "div_ratio = $&ratio"
.endc
.end
