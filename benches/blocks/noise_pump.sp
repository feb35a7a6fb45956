* gt_pfdcp noise: the OTA's noise at VINT with the pump idle, and the pump's current noise into
* VG with UP or DN held, fed by gt_bias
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

* The integrator closed at DC only: the inductor carries the OTA's DC current, so VINT rests
* at VREF. Its resonance with Cint lies near 16 Hz, below the sweep, and a smaller one peaks
* VINT's noise in the band.
vup xdut.up 0 dc 0
vdn xdut.dn 0 dc 0
lfb vint nl 1e9
rlfb nl xdut.vg 1e-3 noisy=0
vnin nin 0 dc 0 ac 1
gnin xdut.vg 0 nin 0 1u

* The pump's own current noise: VG and VINT are held at VREF's level by one source, so the
* OTA and Cint pass no noise into VG, and with the inductor's path opened the sense source
* carries the pump's current alone. The holds are open (1 Tohm, noiseless) while the
* integrator runs.
rhold_vg xdut.vg ng 1e12 noisy=0
vsense ng nh dc 0
rhold_vint vint nh 1e12 noisy=0
vhold nh 0 dc 0.72
hprobe probe 0 vsense 1

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* Idle: UP and DN low, both currents steered to DUMP. VINT's noise is then the OTA's, which
* the flash sees at its input in every cycle.
op
let vd = v(vdda)
let vr = v(vref)
echo "vref_v = $&vr"
noise v(vint) vnin dec 200 1e3 1e11
setplot previous
wrdata pump_noise_idle onoise_spectrum

* UP held: the sink's current noise into VG, as the PFD lets it in during a pulse
setplot op1
alter vhold dc = op1.vr
alter rhold_vg = 1e-3
alter rhold_vint = 1e-3
alter rlfb = 1e12
alter vup dc = op1.vd
op
let iup_ua = -i(vsense) * 1e6
echo "pump_up_ua = $&iup_ua"
noise v(probe) vnin dec 200 1e3 1e11
setplot previous
wrdata pump_inoise_up onoise_spectrum

* DN held: the source's current noise into VG
setplot op1
alter vup dc = 0
alter vdn dc = op1.vd
op
let idn_ua = i(vsense) * 1e6
echo "pump_dn_ua = $&idn_ua"
noise v(probe) vnin dec 200 1e3 1e11
setplot previous
wrdata pump_inoise_dn onoise_spectrum
.endc
.end
