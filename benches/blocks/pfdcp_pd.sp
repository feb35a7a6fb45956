* gt_pfdcp block bench: power-down current. PD = 1, IB_CP and IB_OTA source nothing (gt_bias in PD),
* CALS = 0, INT_RST = 0; A7 and B7 either held low (pd_static_na) or still toggling at 250 MHz with
* 80 ps edges through 200 ohm (pd_toggle_na: the worst case, should the dline's outputs not stop).
* The flash is the load on its own supply. Current averaged over whole cycles after the latches settle.
vdda vdda 0 {vdd}
vdda2 vdda2 0 {vdd}
vddf vddf 0 {vdd}
vpd pd 0 {vdd}
vcals cals 0 0
vrst intrst 0 0
va a_s 0 pulse(0 {vdd} 1n 80p 80p 2.92n 4n)
vb b_s 0 pulse(0 {vdd} 1.1n 80p 80p 2.92n 4n)
ra a_s a7 200
rb b_s b7 200
xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp
xfl vddf 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
xdut2 vdda2 0 pd cals 0 0 ibcp2 ibota2 intrst vref2 vint2 ckc2 0 0 0 0 0 0 0 0 gt_pfdcp
xfl2 vddf 0 pd vint2 ckc2 vref2 q21 q22 q23 q24 q25 q26 q27 gt_flash
.option method=gear reltol=1e-4
.save i(vdda) i(vdda2) v(vdda)
.tran 5p 21n
.control
run
meas tran it avg i(vdda) from=9n to=21n
meas tran is avg i(vdda2) from=9n to=21n
let pd_toggle_na = -it * 1e9
let pd_static_na = -is * 1e9
echo "pd_toggle_na = $&pd_toggle_na"
echo "pd_static_na = $&pd_static_na"
.endc
.end
