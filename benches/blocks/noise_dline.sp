* gt_dline noise: edge jitter of each inverter an edge passes, code 4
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
vhi QH 0 {vdd}
vcs CSEL 0 0
xdut VDDA VSSA PD CLK1 CLK2 OSC_IN CALS CPATH QH QH QH QH 0 0 0 CSEL CSEL CSEL CSEL CSEL CSEL CSEL IB_DL A7 B7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline

* Code 4 held on the select lines themselves: in a DC solution the select latches could
* settle either way. Cells 1 to 4 are starved in path a, cells 5 to 7 in path b.
vsb1 xdut.sb1 0 0
vsb2 xdut.sb2 0 0
vsb3 xdut.sb3 0 0
vsb4 xdut.sb4 0 0
vsb5 xdut.sb5 0 {vdd}
vsb6 xdut.sb6 0 {vdd}
vsb7 xdut.sb7 0 {vdd}
vs1 xdut.s1 0 {vdd}
vs2 xdut.s2 0 {vdd}
vs3 xdut.s3 0 {vdd}
vs4 xdut.s4 0 {vdd}
vs5 xdut.s5 0 0
vs6 xdut.s6 0 0
vs7 xdut.s7 0 0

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

* One force on the input of each inverter, open (1 Tohm) but while its own inverter is held
vf_ax0 nf_ax0 0 dc 0 ac 1
rf_ax0 nf_ax0 xdut.pai 1e12 noisy=0
vf_pa0 nf_pa0 0 dc 0 ac 1
rf_pa0 nf_pa0 xdut.ax0 1e12 noisy=0
vf_ax1 nf_ax1 0 dc 0 ac 1
rf_ax1 nf_ax1 xdut.pa0 1e12 noisy=0
vf_pa1 nf_pa1 0 dc 0 ac 1
rf_pa1 nf_pa1 xdut.ax1 1e12 noisy=0
vf_ax2 nf_ax2 0 dc 0 ac 1
rf_ax2 nf_ax2 xdut.pa1 1e12 noisy=0
vf_pa2 nf_pa2 0 dc 0 ac 1
rf_pa2 nf_pa2 xdut.ax2 1e12 noisy=0
vf_ax3 nf_ax3 0 dc 0 ac 1
rf_ax3 nf_ax3 xdut.pa2 1e12 noisy=0
vf_pa3 nf_pa3 0 dc 0 ac 1
rf_pa3 nf_pa3 xdut.ax3 1e12 noisy=0
vf_ax4 nf_ax4 0 dc 0 ac 1
rf_ax4 nf_ax4 xdut.pa3 1e12 noisy=0
vf_pa4 nf_pa4 0 dc 0 ac 1
rf_pa4 nf_pa4 xdut.ax4 1e12 noisy=0
vf_ax5 nf_ax5 0 dc 0 ac 1
rf_ax5 nf_ax5 xdut.pa4 1e12 noisy=0
vf_pa5 nf_pa5 0 dc 0 ac 1
rf_pa5 nf_pa5 xdut.ax5 1e12 noisy=0
vf_ax6 nf_ax6 0 dc 0 ac 1
rf_ax6 nf_ax6 xdut.pa5 1e12 noisy=0
vf_pa6 nf_pa6 0 dc 0 ac 1
rf_pa6 nf_pa6 xdut.ax6 1e12 noisy=0
vf_ax7 nf_ax7 0 dc 0 ac 1
rf_ax7 nf_ax7 xdut.pa6 1e12 noisy=0
vf_pa7 nf_pa7 0 dc 0 ac 1
rf_pa7 nf_pa7 xdut.ax7 1e12 noisy=0
vf_bx0 nf_bx0 0 dc 0 ac 1
rf_bx0 nf_bx0 xdut.pbi 1e12 noisy=0
vf_pb0 nf_pb0 0 dc 0 ac 1
rf_pb0 nf_pb0 xdut.bx0 1e12 noisy=0
vf_bx1 nf_bx1 0 dc 0 ac 1
rf_bx1 nf_bx1 xdut.pb0 1e12 noisy=0
vf_pb1 nf_pb1 0 dc 0 ac 1
rf_pb1 nf_pb1 xdut.bx1 1e12 noisy=0
vf_bx2 nf_bx2 0 dc 0 ac 1
rf_bx2 nf_bx2 xdut.pb1 1e12 noisy=0
vf_pb2 nf_pb2 0 dc 0 ac 1
rf_pb2 nf_pb2 xdut.bx2 1e12 noisy=0
vf_bx3 nf_bx3 0 dc 0 ac 1
rf_bx3 nf_bx3 xdut.pb2 1e12 noisy=0
vf_pb3 nf_pb3 0 dc 0 ac 1
rf_pb3 nf_pb3 xdut.bx3 1e12 noisy=0
vf_bx4 nf_bx4 0 dc 0 ac 1
rf_bx4 nf_bx4 xdut.pb3 1e12 noisy=0
vf_pb4 nf_pb4 0 dc 0 ac 1
rf_pb4 nf_pb4 xdut.bx4 1e12 noisy=0
vf_bx5 nf_bx5 0 dc 0 ac 1
rf_bx5 nf_bx5 xdut.pb4 1e12 noisy=0
vf_pb5 nf_pb5 0 dc 0 ac 1
rf_pb5 nf_pb5 xdut.bx5 1e12 noisy=0
vf_bx6 nf_bx6 0 dc 0 ac 1
rf_bx6 nf_bx6 xdut.pb5 1e12 noisy=0
vf_pb6 nf_pb6 0 dc 0 ac 1
rf_pb6 nf_pb6 xdut.bx6 1e12 noisy=0
vf_bx7 nf_bx7 0 dc 0 ac 1
rf_bx7 nf_bx7 xdut.pb6 1e12 noisy=0
vf_pb7 nf_pb7 0 dc 0 ac 1
rf_pb7 nf_pb7 xdut.bx7 1e12 noisy=0

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* slew of each node between 40 and 60 % of the supply after the third CLK rise
tran 5p 16n
let vh = v(VDDA)[0] / 2
let vd = v(VDDA)[0]
echo "supply_v = $&vd"
let vlo = 0.4 * vd
let vhi = 0.6 * vd
foreach out ax0 pa0 ax1 pa1 ax2 pa2 ax3 pa3 ax4 pa4 ax5 pa5 ax6 pa6 ax7 pa7 bx0 pb0 bx1 pb1 bx2 pb2 bx3 pb3 bx4 pb4 bx5 pb5 bx6 pb6 bx7 pb7
  meas tran tlo_$out when v(xdut.$out)=$&vlo td=12.95n cross=1
  meas tran thi_$out when v(xdut.$out)=$&vhi td=12.95n cross=1
  let s = 0.2 * vd / abs(thi_$out - tlo_$out) * 1e-9
  echo "slew_$out = $&s"
end

* hold each inverter's input where its output crosses mid supply, and take the output noise
foreach out ax0 pa0 ax1 pa1 ax2 pa2 ax3 pa3 ax4 pa4 ax5 pa5 ax6 pa6 ax7 pa7 bx0 pb0 bx1 pb1 bx2 pb2 bx3 pb3 bx4 pb4 bx5 pb5 bx6 pb6 bx7 pb7
  alter rf_$out = 1e-3
  dc vf_$out 0 $&vd 0.01
  meas dc coarse_$out when v(xdut.$out)=$&tran1.vh cross=1
  let lo = coarse_$out - 0.006
  let hi = coarse_$out + 0.006
  dc vf_$out $&lo $&hi 0.0001
  meas dc trip_$out when v(xdut.$out)=$&tran1.vh cross=1
  let vt = trip_$out
  echo "trip_$out = $&vt"
  alter vf_$out dc = vt
  op
  let vo = v(xdut.$out)
  echo "mid_$out = $&vo"
  noise v(xdut.$out) vf_$out dec 20 1e5 1e11
  setplot previous
  wrdata dline_noise_$out onoise_spectrum
  setplot tran1
  alter vf_$out dc = 0
  alter rf_$out = 1e12
end
.endc
.end
