* gt_flash block bench: input-referred offset of each comparator (run with MISMATCH=1 and a few SEEDs)
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
vdda vdda 0 {vdd}
vpd pd 0 0
vb vb 0 {0.5*vdd}
vp vint_s vb pwl(0n -12m 3.95n -12m 4.05n -10.5m 7.95n -10.5m 8.05n -9m 11.95n -9m 12.05n -7.5m 15.95n -7.5m
+ 16.05n -6m 19.95n -6m 20.05n -4.5m 23.95n -4.5m 24.05n -3m 27.95n -3m 28.05n -1.5m 31.95n -1.5m
+ 32.05n 0m 35.95n 0m 36.05n 1.5m 39.95n 1.5m 40.05n 3m 43.95n 3m 44.05n 4.5m 47.95n 4.5m 48.05n
+ 6m 51.95n 6m 52.05n 7.5m 55.95n 7.5m 56.05n 9m 59.95n 9m 60.05n 10.5m 63.95n 10.5m 64.05n 12m
+ 67.95n 12m)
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
.option method=gear reltol=1e-4
.save v(vdda) v(vint) v(vint_s) v(ckc) v(vref) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xf.t1) v(xf.t2) v(xf.t3) v(xf.t5) v(xf.t6) v(xf.t7)
.control
op
let t1v = v(xf.t1)
let t2v = v(xf.t2)
let t3v = v(xf.t3)
let t4v = v(vref)
let t5v = v(xf.t5)
let t6v = v(xf.t6)
let t7v = v(xf.t7)
set taps = ( "$&t1v" "$&t2v" "$&t3v" "$&t4v" "$&t5v" "$&t6v" "$&t7v" )
echo "taps_v = $taps[1] $taps[2] $taps[3] $taps[4] $taps[5] $taps[6] $taps[7]"
set wr_vecnames
set wr_singlescale
let vddx = v(vdda)
set vddv = "$&vddx"
set ss = 0
foreach k 1 2 3 4 5 6 7
  alter vb dc = $taps[$k]
  tran 5p 68n
  * the source current of every cycle gives the kickback charge (gtmeas.flash)
  wrdata flash_k{$k}.txt v(vdda) v(vint) v(vint_s) v(ckc) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
  let half = 0.5 * $vddv
  let os = 99
  let n = 16
  while n ge 0
    let ts = 4n * n + 3.9n
    meas tran qs find v(q$k) at=$&ts
    if qs gt half
      let os = -12 + 1.5 * n - 0.75
    end
    if qs le half
      let n = -1
    end
    let n = n - 1
  end
  if os lt -12
    let os = -99
  end
  echo "os_$k = $&os"
  let x = $ss + os * os
  set ss = "$&x"
end
let rms = sqrt($ss / 7)
echo "os_rms_mv = $&rms"
.endc
.end
