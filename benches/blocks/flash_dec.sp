* gt_flash block bench: ladder taps, decision time for a 1 mV input (both signs), power, PD current
* VINT = tap K + 1 mV and - 1 mV on alternate cycles (K set by `set k` in the control block), CKC at 250 MHz with
* 80 ps edges through 200 ohm; each Q loaded with a select-driver-sized inverter.
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
vdda vdda 0 {vdd}
vpd pd 0 0
* VINT: a DC part (set from the taps after an op) plus a +-1 mV square wave, low impedance source
vb vb 0 {0.5*vdd}
vp vint_s vb pulse(-1m 1m 0.2n 50p 50p 3.95n 8n)
rvint vint_s vint 200
* CKC: 80 ps edges through 200 ohm, high 2.6 ns of each 4 ns
vck ck_s 0 pulse(0 {vdd} 1n 80p 80p 2.6n 4n)
rck ck_s ckc 200
xf vdda 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
xl1 q1 vdda 0 qload
xl2 q2 vdda 0 qload
xl3 q3 vdda 0 qload
xl4 q4 vdda 0 qload
xl5 q5 vdda 0 qload
xl6 q6 vdda 0 qload
xl7 q7 vdda 0 qload
.option method=gear reltol=1e-4
.save v(vdda) v(vint) v(ckc) v(vref) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdda)
+ v(xf.t1) v(xf.t2) v(xf.t3) v(xf.t5) v(xf.t6) v(xf.t7) v(xf.ltop)
.control
set k = 1
op
let vdd_v = v(vdda)
let lsb_mv = (v(xf.t7) - v(xf.t1)) / 6 * 1000
let vref_frac = v(vref) / vdd_v
echo "lsb_mv = $&lsb_mv"
echo "vref_frac = $&vref_frac"
let taps = vector(7)
let taps[0] = v(xf.t1)
let taps[1] = v(xf.t2)
let taps[2] = v(xf.t3)
let taps[3] = v(vref)
let taps[4] = v(xf.t5)
let taps[5] = v(xf.t6)
let taps[6] = v(xf.t7)
let tk = v(xf.t$k)
set tkv = "$&tk"
alter vb dc = $tkv
tran 2p 26n
let half = v(vdda)[0] / 2
let qk = v(q$k)
* CKC rises at 1, 5, 9, ... ns; VINT is above tap K in the cycles at 1, 9, 17 ns
meas tran t_r trig v(ckc) val=half rise=3 targ qk val=half rise=2
meas tran t_f trig v(ckc) val=half rise=4 targ qk val=half fall=2
let dec_rise_ps = t_r * 1e12
let dec_fall_ps = t_f * 1e12
echo "dec_rise_ps = $&dec_rise_ps"
echo "dec_fall_ps = $&dec_fall_ps"
meas tran iavg avg i(vdda) from=9n to=25n
let p_uw = -iavg * v(vdda)[0] * 1e6
echo "flash_power_uw = $&p_uw"
meas tran ilad avg i(vdda) from=2.2n to=4.8n
let i_idle_ua = -ilad * 1e6
echo "i_idle_ua = $&i_idle_ua"
.endc
.end
