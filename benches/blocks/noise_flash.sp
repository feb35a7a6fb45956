* gt_flash noise: each comparator's preamp at its own threshold
vdda vdda 0 {vdd}
vpd pd 0 0
vck ckc 0 0
vin vint 0 dc {0.5*vdd} ac 1
xf vdda 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale

* find the taps with VINT at mid supply
op
let tap = vector(7)
let tap[0] = v(xf.t1)
let tap[1] = v(xf.t2)
let tap[2] = v(xf.t3)
let tap[3] = v(vref)
let tap[4] = v(xf.t5)
let tap[5] = v(xf.t6)
let tap[6] = v(xf.t7)

* hold VINT on each tap and write the preamp's output noise and its input-referred density
let k = 0
foreach n 1 2 3 4 5 6 7
  let vt = op1.tap[k]
  alter vin dc = vt
  op
  noise v(xf.ap$n,xf.an$n) vin dec 20 1e3 1e11
  setplot previous
  wrdata flash_noise_$n onoise_spectrum inoise_spectrum
  let vtap = op1.tap[op1.k]
  echo "flash$n: VINT held at $&vtap V"
  setplot op1
  let k = k + 1
end
.endc
.end
