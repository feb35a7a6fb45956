* gt_flash block bench: every comparator k = 1..7 at +-2 mV and +-1 mV, decision time, kickback, power, PD
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
vdda vdda 0 {vdd}
vpd pd 0 0
vb vb 0 {0.5*vdd}
vp vint_s vb pwl(0 -10m 3.95n -10m 4n 2m 7.95n 2m 8n -2m 11.95n -2m 12n 2m 15.95n 2m 16n -2m
+ 19.95n -2m 20n 1m 23.95n 1m 24n -1m 27.95n -1m 28n 1m 31.95n 1m 32n -1m)
rvint vint_s vint 2k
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
* one ladder unit (1u x 5u rppd) at 40 mV, to turn LSB into ladder current
vru ru 0 40m
xru ru 0 0 rppd w=1u l=5u m=1 b=0
.option method=gear reltol=1e-4
.save v(vdda) v(vint) v(vint_s) v(ckc) v(vref) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdda) i(vru)
+ v(xf.t1) v(xf.t2) v(xf.t3) v(xf.t5) v(xf.t6) v(xf.t7)
.control
op
let vdd_v = v(vdda)
let lsb_mv = (v(xf.t7) - v(xf.t1)) / 6 * 1000
let vref_frac = v(vref) / vdd_v
let r_unit = 0.04 / abs(i(vru))
let i_ladder_ua = lsb_mv * 1e-3 / r_unit * 1e6
echo "lsb_mv = $&lsb_mv"
echo "vref_frac = $&vref_frac"
echo "i_ladder_ua = $&i_ladder_ua"
* plain variables carry values across the tran plots
set vddv = "$&vdd_v"
let t1v = v(xf.t1)
let t2v = v(xf.t2)
let t3v = v(xf.t3)
let t4v = v(vref)
let t5v = v(xf.t5)
let t6v = v(xf.t6)
let t7v = v(xf.t7)
set taps = ( "$&t1v" "$&t2v" "$&t3v" "$&t4v" "$&t5v" "$&t6v" "$&t7v" )
set okall = 0
set t2all = 0
set t1all = 0
set kickall = 0
set pwr = 0
foreach k 1 2 3 4 5 6 7
  alter vb dc = $taps[$k]
  tran 2p 36n
  let tk = $taps[$k]
  let vd = $vddv
  let hi = 0.9 * vd
  let lo = 0.1 * vd
  let half = 0.5 * vd
  let ok = 0
  let t2 = 0
  let t1 = 0
  let n = 1
  while n le 8
    let ts = 4n * n + 3.9n
    meas tran qs find v(q$k) at=$&ts
    let want = n - 2 * floor(n / 2)
    let got = qs gt half
    if got eq want
      let ok = ok + 1
    end
    let tc0 = 4n * n + 0.9n
    meas tran tck when v(ckc)=$&half rise=1 from=$&tc0
    let tq = 4n * n + 4n
    if want gt 0
      meas tran tq when v(q$k)=$&hi rise=1 from=$&tc0
    else
      meas tran tq when v(q$k)=$&lo fall=1 from=$&tc0
    end
    let dt = (tq - tck) * 1e12
    if n le 4
      if dt gt t2
        let t2 = dt
      end
    else
      if dt gt t1
        let t1 = dt
      end
    end
    let n = n + 1
  end
  meas tran kmax max v(vint) from=4n to=36n
  meas tran kmin min v(vint) from=4n to=36n
  let ka = abs(kmax - tk - 2m) * 1000
  let kb = abs(kmin - tk + 2m) * 1000
  let kick = (ka gt kb) * ka + (ka le kb) * kb
  meas tran iavg avg i(vdda) from=4n to=36n
  let p = $pwr + (-iavg * vd * 1e6) / 7
  set pwr = "$&p"
  echo "ok_$k = $&ok"
  echo "t2_$k = $&t2"
  echo "t1_$k = $&t1"
  echo "kick_$k = $&kick"
  let x = $okall + ok
  set okall = "$&x"
  let x = ($t2all gt t2) * $t2all + ($t2all le t2) * t2
  set t2all = "$&x"
  let x = ($t1all gt t1) * $t1all + ($t1all le t1) * t1
  set t1all = "$&x"
  let x = ($kickall gt kick) * $kickall + ($kickall le kick) * kick
  set kickall = "$&x"
end
echo "ok_total_of_56 = $okall"
echo "t2_worst_ps = $t2all"
echo "t1_worst_ps = $t1all"
echo "kick_worst_mv = $kickall"
echo "flash_power_uw = $pwr"
.endc
.end
