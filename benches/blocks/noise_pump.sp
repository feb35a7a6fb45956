* gt_pfdcp noise: the integrator's output with the pump current flowing, fed by gt_bias
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst intrst 0 0
va7 a7 0 0
vb7 b7 0 0

* bias on its own supply, IB_DL into the delay line's diode
xbias vddb 0 pd ibdl ibcp ibota gt_bias
xdio ibdl ibdl 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xcdio ibdl 0 cap_cmim w=8u l=8u m=1

xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp
xfl vddf 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
xw_vint vint 0 cparasitic c=10f
xw_vref vref 0 cparasitic c=10f

* Hold UP or DN high so that one current flows into VG. The inductor closes the integrator
* at DC only, so the OTA carries the pump current and VINT rests at VREF. Its resonance with
* Cint lies near 16 Hz, below the sweep, and a smaller one peaks VINT's noise in the band.
vup xdut.up 0 dc 0
vdn xdut.dn 0 dc 0
lfb vint xdut.vg 1e9
vnin nin 0 dc 0 ac 1
gnin xdut.vg 0 nin 0 1u

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* UP phase: the sink pulls its current out of VG
op
let vd = v(vdda)
alter vup dc = vd
op
let iup_ua = i(lfb) * 1e6
echo "pump_up_ua = $&iup_ua"
noise v(vint) vnin dec 200 1e3 1e11
setplot previous
wrdata pump_noise_up onoise_spectrum

* DN phase: the source drives its current into VG
setplot op1
alter vup dc = 0
alter vdn dc = op1.vd
op
let idn_ua = i(lfb) * 1e6
echo "pump_dn_ua = $&idn_ua"
noise v(vint) vnin dec 200 1e3 1e11
setplot previous
wrdata pump_noise_dn onoise_spectrum
.endc
.end
