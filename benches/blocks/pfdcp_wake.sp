* gt_pfdcp wake with the PFD state set wrong
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst rst_s 0 pwl(0 {vdd} 10.9n {vdd} 10.98n 0)
rrst rst_s intrst 200
va a_s 0 pulse(0 {vdd} 1n 80p 80p 2.92n 4n)
vb b_s 0 pulse(0 {vdd} 1.1n 80p 80p 2.92n 4n)
ra a_s a7 200
rb b_s b7 200
vddb vddb 0 {vdd}
* bias on its own supply, IB_DL into the delay line's diode
xbias vddb 0 pd ibdl ibcp ibota gt_bias
xdio ibdl ibdl 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xcdio ibdl 0 cap_cmim w=8u l=8u m=1
xw_ibdl ibdl 0 cparasitic c=6f
xw_ibcp ibcp 0 cparasitic c=6f
xw_ibota ibota 0 cparasitic c=6f
* CK1 as the line's CLK1 receiver gives it, 0.9 ns before A7
vck ck_s 0 pulse(0 {vdd} 0.1n 80p 80p 2.82n 4n)
rck ck_s ck1 200
xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc ck1 0 0 0 0 0 0 0 gt_pfdcp
xfl vddf 0 pd vint ckc vref q1 q2 q3 q4 q5 q6 q7 gt_flash
.subckt qload a vdda vssa
XMP y a vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
xl1 q1 vddf 0 qload
xl2 q2 vddf 0 qload
xl3 q3 vddf 0 qload
xl4 q4 vddf 0 qload
xl5 q5 vddf 0 qload
xl6 q6 vddf 0 qload
xl7 q7 vddf 0 qload
.ic v(xdut.dn)={vdd} v(xdut.qbb)=0 v(xdut.hq)={vdd}
.option method=gear reltol=1e-4
.save v(a7) v(b7) v(xdut.b7d) v(ck1) v(intrst) v(vint) v(vref) v(ckc) v(xdut.up) v(xdut.dn) v(xdut.vg) v(xdut.dump) i(vdda) v(q1) v(q4) v(q7)
* A 5 ps step cap read the first UP - DN within 0.04 ps of a 2 ps cap at tt, for 40 % of the CPU.
.tran 5p 40n
.control
run
let half = 0.5 * v(a7)[length(v(a7)) - 1] + 0.3
* pulse widths of UP and DN in the cycles after release (A7 rises at 13, 17, 21 ns)
meas tran up1 trig v(xdut.up) val=0.6 rise=1 from=12n targ v(xdut.up) val=0.6 fall=1 from=12n
meas tran dn1 trig v(xdut.dn) val=0.6 rise=1 from=12n targ v(xdut.dn) val=0.6 fall=1 from=12n
* the offset delay B7 to B7D on the first edge, reported
meas tran toff1 trig v(b7) val=0.6 rise=1 from=12n targ v(xdut.b7d) val=0.6 rise=1 from=12n
meas tran up3 trig v(xdut.up) val=0.6 rise=1 from=20n targ v(xdut.up) val=0.6 fall=1 from=20n
meas tran dn3 trig v(xdut.dn) val=0.6 rise=1 from=20n targ v(xdut.dn) val=0.6 fall=1 from=20n
let up_minus_dn_ps = (up3 - dn3) * 1e12
let first_up_minus_dn_ps = (up1 - dn1 - (up3 - dn3)) * 1e12 + 100
let offset_delay_ps = toff1 * 1e12
let reset_ps = dn3 * 1e12
echo "first_up_minus_dn_ps = $&first_up_minus_dn_ps"
echo "up_minus_dn_ps = $&up_minus_dn_ps"
echo "offset_delay_ps = $&offset_delay_ps"
echo "reset_ps = $&reset_ps"
* VINT steps up each cycle: UP charge drawn from VG
meas tran vint12 find v(vint) at=12.9n
meas tran vint32 find v(vint) at=32.9n
let dvint_mv_per_cycle = (vint32 - vint12) / 5 * 1000
echo "dvint_mv_per_cycle = $&dvint_mv_per_cycle"
* CKC delay from the later input (B7) to CKC
meas tran ckc_ps trig v(ck1) val=0.6 rise=5 targ v(ckc) val=0.6 rise=5
let ckc_delay_ps = ckc_ps * 1e12
echo "ckc_delay_ps = $&ckc_delay_ps"
meas tran iavg avg i(vdda) from=13n to=37n
let pfdcp_power_uw = -iavg * 1e6 * 1.2
echo "pfdcp_power_uw = $&pfdcp_power_uw"
wrdata pfdcp_wake.txt v(a7) v(b7) v(xdut.up) v(xdut.dn) v(vint) v(ckc) v(xdut.vg) v(vref) v(xdut.dump)
.endc
.end
