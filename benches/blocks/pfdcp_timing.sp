* gt_pfdcp block bench: PFD and CKC timing at +-100 ps skew and at zero skew
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst rst_s 0 pwl(0 {vdd} 1.45n {vdd} 1.53n 0)
rrst rst_s intrst 200
va a_s 0 pwl(0 {vdd} 0.1n {vdd} 0.18n 0 1.0n 0 1.08n {vdd} 4n {vdd} 4.08n 0 5n 0 5.08n {vdd} 8n {vdd} 8.08n 0 9.1n 0 9.18n {vdd} 12n {vdd} 12.08n 0 13n 0 13.08n {vdd} 16n {vdd} 16.08n 0)
vb b_s 0 pwl(0 {vdd} 0.1n {vdd} 0.18n 0 1.0n 0 1.08n {vdd} 4n {vdd} 4.08n 0 5.1n 0 5.18n {vdd} 8n {vdd} 8.08n 0 9n 0 9.08n {vdd} 12n {vdd} 12.08n 0 13n 0 13.08n {vdd} 16n {vdd} 16.08n 0)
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
.option method=gear reltol=1e-4
.tran 1p 16.5n
.control
run
let h = 0.5 * v(vdda)[0]
meas tran up_d trig v(a7) val=h rise=1 from=4.5n targ v(xdut.up) val=h rise=1 from=4.5n
meas tran dn_d trig v(b7) val=h rise=1 from=8.5n targ v(xdut.dn) val=h rise=1 from=8.5n
* cycle 2: later edge B7; reset = DN pulse; cycle 3: later edge A7; cycle 4: later of the two
meas tran r2 trig v(xdut.dn) val=h rise=1 from=4.5n targ v(xdut.dn) val=h fall=1 from=4.5n
meas tran r3 trig v(xdut.up) val=h rise=1 from=8.5n targ v(xdut.up) val=h fall=1 from=8.5n
meas tran d2 trig v(b7) val=h rise=1 from=4.5n targ v(xdut.up) val=h fall=1 from=4.5n
meas tran d2b trig v(b7) val=h rise=1 from=4.5n targ v(xdut.dn) val=h fall=1 from=4.5n
meas tran d3 trig v(a7) val=h rise=1 from=8.5n targ v(xdut.up) val=h fall=1 from=8.5n
meas tran d3b trig v(a7) val=h rise=1 from=8.5n targ v(xdut.dn) val=h fall=1 from=8.5n
meas tran d4 trig v(b7) val=h rise=1 from=12.5n targ v(xdut.up) val=h fall=1 from=12.5n
meas tran d4b trig v(b7) val=h rise=1 from=12.5n targ v(xdut.dn) val=h fall=1 from=12.5n
meas tran c2 trig v(ck1) val=h rise=1 from=4n targ v(ckc) val=h rise=1 from=4n
meas tran c3 trig v(ck1) val=h rise=1 from=8n targ v(ckc) val=h rise=1 from=8n
meas tran c4 trig v(ck1) val=h rise=1 from=12n targ v(ckc) val=h rise=1 from=12n
* first pump edge of each cycle
meas tran e2 trig v(ck1) val=h rise=1 from=4n targ v(a7) val=h rise=1 from=4n
meas tran e3 trig v(ck1) val=h rise=1 from=8n targ v(b7) val=h rise=1 from=8n
meas tran e4 trig v(ck1) val=h rise=1 from=12n targ v(a7) val=h rise=1 from=12n
let up_delay_ps = up_d * 1e12
let dn_delay_ps = dn_d * 1e12
let reset_ps = max(r2, r3) * 1e12
let reset_min_ps = min(r2, r3) * 1e12
let cp_done_ps = max(max(max(d2, d2b), max(d3, d3b)), max(d4, d4b)) * 1e12
let ckc_delay_ps = max(max(c2, c3), c4) * 1e12
let ckc_delay_min_ps = min(min(c2, c3), c4) * 1e12
let ckc_margin_ps = min(min(e2 - c2, e3 - c3), e4 - c4) * 1e12
echo "up_delay_ps = $&up_delay_ps"
echo "dn_delay_ps = $&dn_delay_ps"
echo "reset_ps = $&reset_ps"
echo "reset_min_ps = $&reset_min_ps"
echo "cp_done_ps = $&cp_done_ps"
* CKC after CK1, and its lead on the first A7 or B7 edge of the cycle
echo "ckc_delay_ps = $&ckc_delay_ps"
echo "ckc_delay_min_ps = $&ckc_delay_min_ps"
echo "ckc_margin_ps = $&ckc_margin_ps"
wrdata pfdcp_timing.txt v(a7) v(b7) v(xdut.up) v(xdut.dn) v(xdut.rst) v(ckc) v(xdut.up_sw) v(xdut.dnb_sw) v(xdut.qab) v(xdut.rstb)
.endc
.end
