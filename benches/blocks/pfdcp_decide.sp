* gt_pfdcp with gt_flash: VINT at the decision against its settled value
vdda vdda 0 {vdd}
vpd pd 0 0
vcals cals 0 0
xbias vdda 0 pd ib_dl ib_cp ib_ota gt_bias
xdld ib_dl ib_dl 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2

* INT_RST released between the edges of cycles 3 and 4
vrst rst_s 0 pwl(0 {vdd} 15.4n {vdd} 15.48n 0)
rrst rst_s intrst 200

* A7 at 1 ns + 4 ns n, B7 after it by the cycle's skew; four zero-skew cycles in reset, then
* +100 -200 +200 -200 +200 -100 +50 -100 +100 -50 ps, so VINT swings up to 2 LSB a cycle
va a_s 0 pwl(0 0
+ 1n 0 1.08n {vdd} 3.9n {vdd} 3.98n 0  5n 0 5.08n {vdd} 7.9n {vdd} 7.98n 0
+ 9n 0 9.08n {vdd} 11.9n {vdd} 11.98n 0  13n 0 13.08n {vdd} 15.9n {vdd} 15.98n 0
+ 17n 0 17.08n {vdd} 19.9n {vdd} 19.98n 0  21n 0 21.08n {vdd} 23.9n {vdd} 23.98n 0
+ 25n 0 25.08n {vdd} 27.9n {vdd} 27.98n 0  29n 0 29.08n {vdd} 31.9n {vdd} 31.98n 0
+ 33n 0 33.08n {vdd} 35.9n {vdd} 35.98n 0  37n 0 37.08n {vdd} 39.9n {vdd} 39.98n 0
+ 41n 0 41.08n {vdd} 43.9n {vdd} 43.98n 0  45n 0 45.08n {vdd} 47.9n {vdd} 47.98n 0
+ 49n 0 49.08n {vdd} 51.9n {vdd} 51.98n 0  53n 0 53.08n {vdd} 55.9n {vdd} 55.98n 0
+ 57n 0 57.08n {vdd} 59.9n {vdd} 59.98n 0)
vb b_s 0 pwl(0 0
+ 1n 0 1.08n {vdd} 3.9n {vdd} 3.98n 0  5n 0 5.08n {vdd} 7.9n {vdd} 7.98n 0
+ 9n 0 9.08n {vdd} 11.9n {vdd} 11.98n 0  13n 0 13.08n {vdd} 15.9n {vdd} 15.98n 0
+ 17.1n 0 17.18n {vdd} 20n {vdd} 20.08n 0  20.8n 0 20.88n {vdd} 23.7n {vdd} 23.78n 0
+ 25.2n 0 25.28n {vdd} 28.1n {vdd} 28.18n 0  28.8n 0 28.88n {vdd} 31.7n {vdd} 31.78n 0
+ 33.2n 0 33.28n {vdd} 36.1n {vdd} 36.18n 0  36.9n 0 36.98n {vdd} 39.8n {vdd} 39.88n 0
+ 41.05n 0 41.13n {vdd} 43.95n {vdd} 44.03n 0  44.9n 0 44.98n {vdd} 47.8n {vdd} 47.88n 0
+ 49.1n 0 49.18n {vdd} 52n {vdd} 52.08n 0  52.95n 0 53.03n {vdd} 55.85n {vdd} 55.93n 0
+ 57n 0 57.08n {vdd} 59.9n {vdd} 59.98n 0)
ra a_s a7 200
rb b_s b7 200
xca a7 0 cparasitic c=8f
xcb b7 0 cparasitic c=8f

xdut vdda 0 pd cals a7 b7 ib_cp ib_ota intrst vref vint ckc gt_pfdcp
xfl vdda 0 pd vint ckf vref q1 q2 q3 q4 q5 q6 q7 gt_flash
* CKC reaches the flash in the first run only; the second gives VINT free of kickback
rckf ckc ckf 1
rckg ckf 0 1e12
xcv vint 0 cparasitic c=10f
xcc ckc 0 cparasitic c=12f

* select-driver inputs of gt_dline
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
.save v(a7) v(b7) v(ckc) v(ckf) v(vint) v(vref) v(q3) v(q4) v(q5) v(xfl.t5) v(vdda)
.control
tran 2p 61n
let half = 0.5 * v(vdda)[0]
meas tran vref_v find v(vref) at=60n
meas tran t5_v find v(xfl.t5) at=60n
let lsb = t5_v - vref_v
let skew = vector(11) * 0
let skew[0] = 100e-12
let skew[1] = -200e-12
let skew[2] = 200e-12
let skew[3] = -200e-12
let skew[4] = 200e-12
let skew[5] = -100e-12
let skew[6] = 50e-12
let skew[7] = -100e-12
let skew[8] = 100e-12
let skew[9] = -50e-12
let later = vector(10) * 0
let tdec = vector(10) * 0
let vdec = vector(10) * 0
let tqout = vector(10) * 0

* decision instants and VINT there, flash clocked
let n = 0
while n lt 10
  let tl = 17n + 4n * n + (skew[n] gt 0) * skew[n]
  let later[n] = tl
  let tfrom = tl - 50p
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
  let tto = tck + 3n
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
let lsb = tran1.lsb
let band = 0.1 * lsb
let n = 0
while n lt 10
  let tl = tran1.later[n]
  let tck = tran1.tdec[n]
  let tend = tl + 2.5n
  meas tran vs find v(vint) at=$&tck
  meas tran vfinal find v(vint) at=$&tend
  let dv = abs(v(vint) - vfinal)
  let tset = -1
  meas tran tset when dv=$&band cross=last from=$&tl to=$&tend
  if tset lt 0
    echo "cycle $&n: no settling time read"
    quit 1
  end
  let err = abs(tran1.vdec[n] - vs) / lsb
  let err_final = abs(tran1.vdec[n] - vfinal) / lsb
  let ckc_ps = (tck - tl) * 1e12
  let set_ps = (tset - tl) * 1e12
  let q_ps = (tran1.tqout[n] - tl) * 1e12 * (tran1.tqout[n] gt 0)
  let s = tran1.skew[n] * 1e12
  echo "cycle $&n, skew $&s ps: CKC $&ckc_ps ps after the later edge, Q4 $&q_ps ps (0: no toggle); VINT at CKC off its free value by $&err LSB and off its settled value by $&err_final LSB; settled within 0.1 LSB $&set_ps ps after the later edge"
  let worst_err = (err_final gt worst_err) * err_final + (err_final le worst_err) * worst_err
  let worst_ckc = (ckc_ps gt worst_ckc) * ckc_ps + (ckc_ps le worst_ckc) * worst_ckc
  let worst_q = (q_ps gt worst_q) * q_ps + (q_ps le worst_q) * worst_q
  let worst_set = (set_ps gt worst_set) * set_ps + (set_ps le worst_set) * worst_set
  let n = n + 1
end
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"
echo "decision_error_lsb = $&worst_err"
echo "ckc_after_edge_ps = $&worst_ckc"
echo "q_after_edge_ps = $&worst_q"
echo "vint_settle_ps = $&worst_set"
.endc
.end
