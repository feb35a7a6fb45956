* gt_pfdcp with gt_flash: VINT at the decision against its settled value
vdda vdda 0 {vdd}
vpd pd 0 0
vcals cals 0 0
xbias vdda 0 pd ib_dl ib_cp ib_ota gt_bias
xdld ib_dl ib_dl 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2

* INT_RST released in cycle 3
vrst rst_s 0 pwl(0 {vdd} 15.4n {vdd} 15.48n 0)
rrst rst_s intrst 200

* CK1 as the line's CLK1 receiver gives it: 0.1 ns after CLK1 (CLK1 at 4 ns n), high 2.9 ns
vck ck_s 0 pulse(0 {vdd} 0.1n 80p 80p 2.82n 4n)
rck ck_s ck1 200
xck ck1 0 cparasitic c=6f

* A7 2.15 ns after CLK1 (slow_cold, code 7, largest skew), B7 after it by the cycle's skew:
* four zero-skew cycles, then -200 +200 -200 +200 -100 +100 +50 -50 -200 +200 ps
va a_s 0 pwl(0 0
+ 2.15n 0 2.23n {vdd} 5.05n {vdd} 5.13n 0  6.15n 0 6.23n {vdd} 9.05n {vdd} 9.13n 0
+ 10.15n 0 10.23n {vdd} 13.05n {vdd} 13.13n 0  14.15n 0 14.23n {vdd} 17.05n {vdd} 17.13n 0
+ 18.15n 0 18.23n {vdd} 21.05n {vdd} 21.13n 0  22.15n 0 22.23n {vdd} 25.05n {vdd} 25.13n 0
+ 26.15n 0 26.23n {vdd} 29.05n {vdd} 29.13n 0  30.15n 0 30.23n {vdd} 33.05n {vdd} 33.13n 0
+ 34.15n 0 34.23n {vdd} 37.05n {vdd} 37.13n 0  38.15n 0 38.23n {vdd} 41.05n {vdd} 41.13n 0
+ 42.15n 0 42.23n {vdd} 45.05n {vdd} 45.13n 0  46.15n 0 46.23n {vdd} 49.05n {vdd} 49.13n 0
+ 50.15n 0 50.23n {vdd} 53.05n {vdd} 53.13n 0  54.15n 0 54.23n {vdd} 57.05n {vdd} 57.13n 0
+ 58.15n 0 58.23n {vdd} 61.05n {vdd} 61.13n 0)
vb b_s 0 pwl(0 0
+ 2.15n 0 2.23n {vdd} 5.05n {vdd} 5.13n 0  6.15n 0 6.23n {vdd} 9.05n {vdd} 9.13n 0
+ 10.15n 0 10.23n {vdd} 13.05n {vdd} 13.13n 0  14.15n 0 14.23n {vdd} 17.05n {vdd} 17.13n 0
+ 17.95n 0 18.03n {vdd} 20.85n {vdd} 20.93n 0  22.35n 0 22.43n {vdd} 25.25n {vdd} 25.33n 0
+ 25.95n 0 26.03n {vdd} 28.85n {vdd} 28.93n 0  30.35n 0 30.43n {vdd} 33.25n {vdd} 33.33n 0
+ 34.05n 0 34.13n {vdd} 36.95n {vdd} 37.03n 0  38.25n 0 38.33n {vdd} 41.15n {vdd} 41.23n 0
+ 42.2n 0 42.28n {vdd} 45.1n {vdd} 45.18n 0  46.1n 0 46.18n {vdd} 49n {vdd} 49.08n 0
+ 49.95n 0 50.03n {vdd} 52.85n {vdd} 52.93n 0  54.35n 0 54.43n {vdd} 57.25n {vdd} 57.33n 0
+ 58.15n 0 58.23n {vdd} 61.05n {vdd} 61.13n 0)
ra a_s a7 200
rb b_s b7 200
xca a7 0 cparasitic c=8f
xcb b7 0 cparasitic c=8f

* selects as the line's latches apply them, 0.15 ns after the later edge, one code a cycle
* against the skew as the loop moves them, so the injection adds to the pump's step (up to
* 3 LSB a cycle): codes 3 3 3 3 3 4 3 4 3 4 3 2 3 4 3
vs1 s1_s 0 pwl(0 {vdd})
vs2 s2_s 0 pwl(0 {vdd})
vs3 s3_s 0 pwl(0 {vdd} 42.35n {vdd} 42.43n 0 46.3n 0 46.38n {vdd})
vs4 s4_s 0 pwl(0 0 18.3n 0 18.38n {vdd} 22.5n {vdd} 22.58n 0 26.3n 0 26.38n {vdd} 30.5n {vdd} 30.58n 0 34.3n 0 34.38n {vdd} 38.4n {vdd} 38.48n 0 50.3n 0 50.38n {vdd} 54.5n {vdd} 54.58n 0)
vs5 s5_s 0 pwl(0 0)
vs6 s6_s 0 pwl(0 0)
vs7 s7_s 0 pwl(0 0)
rs1 s1_s s1 200
rs2 s2_s s2 200
rs3 s3_s s3 200
rs4 s4_s s4 200
rs5 s5_s s5 200
rs6 s6_s s6 200
rs7 s7_s s7 200

xdut vdda 0 pd cals a7 b7 ib_cp ib_ota intrst vref vint ckc ck1 s1 s2 s3 s4 s5 s6 s7 gt_pfdcp
xfl vdda 0 pd vint ckf vref q1 q2 q3 q4 q5 q6 q7 gt_flash
* CKC reaches the flash in the first run only; the second gives VINT free of kickback
rckf ckc ckf 1
rckg ckf 0 1e12
xcv vint 0 cparasitic c=10f
xcc ckc 0 cparasitic c=12f

* select-latch inputs of gt_dline
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XC a vssa cparasitic c=6f
.ends
xl1 q1 vdda 0 qload
xl2 q2 vdda 0 qload
xl3 q3 vdda 0 qload
xl4 q4 vdda 0 qload
xl5 q5 vdda 0 qload
xl6 q6 vdda 0 qload
xl7 q7 vdda 0 qload

.option method=gear reltol=1e-4
.save v(a7) v(b7) v(ck1) v(ckc) v(ckf) v(vint) v(vref) v(q3) v(q4) v(q5) v(xfl.t5) v(vdda)
.control
tran 2p 61n
let half = 0.5 * v(vdda)[0]
meas tran vref_v find v(vref) at=60n
meas tran t5_v find v(xfl.t5) at=60n
let lsb = t5_v - vref_v
let skew = vector(10) * 0
let skew[0] = -200e-12
let skew[1] = 200e-12
let skew[2] = -200e-12
let skew[3] = 200e-12
let skew[4] = -100e-12
let skew[5] = 100e-12
let skew[6] = 50e-12
let skew[7] = -50e-12
let skew[8] = -200e-12
let skew[9] = 200e-12
let skew_next = vector(10) * 0
let skew_next[0] = 200e-12
let skew_next[1] = -200e-12
let skew_next[2] = 200e-12
let skew_next[3] = -100e-12
let skew_next[4] = 100e-12
let skew_next[5] = 50e-12
let skew_next[6] = -50e-12
let skew_next[7] = -200e-12
let skew_next[8] = 200e-12
let later = vector(10) * 0
let tdec = vector(10) * 0
let vdec = vector(10) * 0
let tqout = vector(10) * 0

* decisions on cycles 4..13, at the CKC edge of the cycle after, flash clocked
let n = 0
while n lt 10
  let tl = 18.15n + 4n * n + (skew[n] gt 0) * skew[n]
  let later[n] = tl
  let tfrom = 20n + 4n * n
  let tck = -1
  meas tran tck when v(ckc)=$&half rise=1 from=$&tfrom
  if tck lt 0
    echo "cycle $&n: no CKC edge"
    quit 1
  end
  let tdec[n] = tck
  meas tran vd find v(vint) at=$&tck
  let vdec[n] = vd
  let tq = -1
  let tto = tfrom + 3n
  meas tran tq when v(q4)=$&half cross=1 from=$&tck to=$&tto
  let tqout[n] = tq
  let n = n + 1
end

* the same cycles with the flash held in reset: VINT free of kickback
alter rckf = 1e12
alter rckg = 1
tran 2p 61n
let worst_err = 0
let worst_ckc = 0
let worst_q = 0
let worst_set = 0
let least_margin = 1e6
let lsb = tran1.lsb
let band = 0.1 * lsb
let n = 0
while n lt 10
  let tl = tran1.later[n]
  let tck = tran1.tdec[n]
  let tck1 = 20.1n + 4n * n
  let next_skew = tran1.skew_next[n]
  let tref = 22.15n + 4n * n + (next_skew lt 0) * next_skew - 50p
  meas tran vs find v(vint) at=$&tck
  meas tran vfinal find v(vint) at=$&tref
  * the VG bleed ramps VINT down between pulses: the settled trajectory is the line through
  * the free VINT at tref and 400 ps before it
  let tref0 = tref - 400p
  meas tran vfinal0 find v(vint) at=$&tref0
  let ramp = (vfinal - vfinal0) / 400p
  let dv = abs(v(vint) - vfinal - ramp * (time - tref))
  let tset = -1
  meas tran tset when dv=$&band cross=last from=$&tl to=$&tref
  if tset lt 0
    echo "cycle $&n: no settling time read"
    quit 1
  end
  let err = abs(tran1.vdec[n] - vs) / lsb
  let err_final = abs(tran1.vdec[n] - vfinal - ramp * (tck - tref)) / lsb
  let ckc_ps = (tck - tck1) * 1e12
  let set_ps = (tset - tl) * 1e12
  let margin_ps = (tck - tset) * 1e12
  let q_ps = (tran1.tqout[n] - tck1) * 1e12 * (tran1.tqout[n] gt 0)
  let s = tran1.skew[n] * 1e12
  echo "cycle $&n, skew $&s ps: CKC $&ckc_ps ps after CK1, Q4 $&q_ps ps after CK1 (0: no toggle); VINT at CKC off its free value by $&err LSB and off its settled value by $&err_final LSB; settled within 0.1 LSB $&set_ps ps after the later edge, $&margin_ps ps before CKC (reference 50 ps before the next cycle's first edge)"
  let worst_err = (err_final gt worst_err) * err_final + (err_final le worst_err) * worst_err
  let worst_ckc = (ckc_ps gt worst_ckc) * ckc_ps + (ckc_ps le worst_ckc) * worst_ckc
  let worst_q = (q_ps gt worst_q) * q_ps + (q_ps le worst_q) * worst_q
  let worst_set = (set_ps gt worst_set) * set_ps + (set_ps le worst_set) * worst_set
  let least_margin = (margin_ps lt least_margin) * margin_ps + (margin_ps ge least_margin) * least_margin
  let n = n + 1
end
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"
echo "decision_error_lsb = $&worst_err"
echo "ckc_after_ck1_ps = $&worst_ckc"
echo "q_after_ck1_ps = $&worst_q"
echo "vint_settle_ps = $&worst_set"
echo "settle_margin_ps = $&least_margin"
.endc
.end
