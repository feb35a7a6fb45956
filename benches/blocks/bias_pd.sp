* gt_bias block bench: supply current in power-down
* PD high from the start; each output feeds its receiver's diode NMOS (w=2u l=1u; IB_DL m=4), as in
* the blocks. pd_na is the mean VDDA current over 100..200 ns of a transient (an operating point
* alone is not trusted for a powered-down bias, whose nodes may settle slowly).
vdda vdda 0 {vdd}
vpd pds 0 {vdd}
rpd pds pd 200
xb vdda 0 pd ibdl ibcp ibota gt_bias
XMDL ibdl ibdl 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4
XMCP ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMOT ibota ibota 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.option method=gear reltol=1e-4
.save i(vdda) v(ibdl) v(ibcp) v(ibota)
.control
tran 100p 200n
meas tran ipd avg i(vdda) from=100n to=200n
let pd_na = -ipd * 1e9
echo "pd_na = $&pd_na"
.endc
.end
