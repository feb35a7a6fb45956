* gt_flash block bench: supply current in PD
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
vdda vdda 0 {vdd}
* the Q loads have their own supply: pd_na is the flash alone
vddl vddl 0 {vdd}
vpd pd_s 0 pwl(0 0 14n 0 14.08n {vdd})
rpd pd_s pd 200
vint_s vint_s 0 {0.6*vdd}
rvint vint_s vint 2k
vck ck_s 0 pwl(0 0 1n 0 1.08n {vdd} 3.6n {vdd} 3.68n 0 5n 0 5.08n {vdd} 7.6n {vdd} 7.68n 0
+ 9n 0 9.08n {vdd} 11.6n {vdd} 11.68n 0)
rck ck_s ckc 200
xf vdda 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
xl1 q1 vddl 0 qload
xl2 q2 vddl 0 qload
xl3 q3 vddl 0 qload
xl4 q4 vddl 0 qload
xl5 q5 vddl 0 qload
xl6 q6 vddl 0 qload
xl7 q7 vddl 0 qload
.option method=gear reltol=1e-4
.save v(vdda) v(pd) v(ckc) v(vint) v(vref) v(q1) v(q4) v(q7) i(vdda)
.control
tran 10p 300n
meas tran ipd avg i(vdda) from=200n to=300n
let pd_na = -ipd * 1e9
echo "pd_na = $&pd_na"
meas tran q1pd find v(q1) at=300n
meas tran q7pd find v(q7) at=300n
.endc
.end
