* gt_pfdcp block bench: CP pulses into the integrator; VG excursion, VINT at CKC against VINT 0.4 ns on, DUMP, CKC delay, power
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst rst_s 0 pwl(0 {vdd} 3.45n {vdd} 3.53n 0)
rrst rst_s intrst 200
va a_s 0 pwl(0 0 1.0000n 0 1.0800n {vdd} 4.0000n {vdd} 4.0800n 0 5.0000n 0 5.0800n {vdd} 8.0000n {vdd} 8.0800n 0 9.0000n 0 9.0800n {vdd} 12.0000n {vdd} 12.0800n 0 13.0000n 0 13.0800n {vdd} 16.0000n {vdd} 16.0800n 0 17.0000n 0 17.0800n {vdd} 20.0000n {vdd} 20.0800n 0 21.1000n 0 21.1800n {vdd} 24.1000n {vdd} 24.1800n 0 25.1000n 0 25.1800n {vdd} 28.1000n {vdd} 28.1800n 0 29.1000n 0 29.1800n {vdd} 32.1000n {vdd} 32.1800n 0 33.1000n 0 33.1800n {vdd} 36.1000n {vdd} 36.1800n 0 37.1000n 0 37.1800n {vdd} 40.1000n {vdd} 40.1800n 0 41.1000n 0 41.1800n {vdd} 44.1000n {vdd} 44.1800n 0 45.1000n 0 45.1800n {vdd} 48.1000n {vdd} 48.1800n 0 49.1000n 0 49.1800n {vdd} 52.1000n {vdd} 52.1800n 0 53.1000n 0 53.1800n {vdd} 56.1000n {vdd} 56.1800n 0)
vb b_s 0 pwl(0 0 1.1000n 0 1.1800n {vdd} 4.1000n {vdd} 4.1800n 0 5.1000n 0 5.1800n {vdd} 8.1000n {vdd} 8.1800n 0 9.1000n 0 9.1800n {vdd} 12.1000n {vdd} 12.1800n 0 13.1000n 0 13.1800n {vdd} 16.1000n {vdd} 16.1800n 0 17.1000n 0 17.1800n {vdd} 20.1000n {vdd} 20.1800n 0 21.0000n 0 21.0800n {vdd} 24.0000n {vdd} 24.0800n 0 25.0000n 0 25.0800n {vdd} 28.0000n {vdd} 28.0800n 0 29.0000n 0 29.0800n {vdd} 32.0000n {vdd} 32.0800n 0 33.0000n 0 33.0800n {vdd} 36.0000n {vdd} 36.0800n 0 37.0000n 0 37.0800n {vdd} 40.0000n {vdd} 40.0800n 0 41.0000n 0 41.0800n {vdd} 44.0000n {vdd} 44.0800n 0 45.0000n 0 45.0800n {vdd} 48.0000n {vdd} 48.0800n 0 49.0000n 0 49.0800n {vdd} 52.0000n {vdd} 52.0800n 0 53.0000n 0 53.0800n {vdd} 56.0000n {vdd} 56.0800n 0)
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
.save v(vdda) v(a7) v(b7) v(intrst) v(vint) v(vref) v(ckc) v(xdut.up) v(xdut.dn) v(xdut.vg) v(xdut.dump) i(vdda)
.tran 2p 57n
.control
run
let vgd = v(xdut.vg) - v(vref)
meas tran vgmin min vgd from=4n to=57n
meas tran vgmax max vgd from=4n to=57n
let vg_min_mv = vgmin * 1000
let vg_max_mv = vgmax * 1000
echo "vg_min_mv = $&vg_min_mv"
echo "vg_max_mv = $&vg_max_mv"
let werr = 0
foreach n 3 5 8 12
  meas tran tck when v(ckc)=0.6 rise=$n
  meas tran vck find v(vint) at=tck
  let tset = tck + 0.4n
  meas tran vset find v(vint) at=tset
  let e = abs(vck - vset) * 1000
  if e > werr
    let werr = e
  end
end
echo "vint_err_ckc_mv = $&werr"
meas tran ckup trig v(ck1) val=0.6 rise=3 targ v(ckc) val=0.6 rise=3
meas tran ckdn trig v(ck1) val=0.6 rise=10 targ v(ckc) val=0.6 rise=10
let ckc_delay_ps = 0.5 * (ckup + ckdn) * 1e12
echo "ckc_delay_ps = $&ckc_delay_ps"
meas tran v2 find v(vint) at=8.9n
meas tran v5 find v(vint) at=20.9n
meas tran v13 find v(vint) at=52.9n
let dvint_up_mv = (v5 - v2) / 3 * 1000
let dvint_dn_mv = (v13 - v5) / 8 * 1000
echo "dvint_up_mv = $&dvint_up_mv"
echo "dvint_dn_mv = $&dvint_dn_mv"
meas tran dumpe find v(xdut.dump) at=56.9n
meas tran vrefe find v(vref) at=56.9n
let dump_dev_mv = (dumpe - vrefe) * 1000
echo "dump_dev_mv = $&dump_dev_mv"
meas tran iavg avg i(vdda) from=9n to=49n
let pfdcp_power_uw = -iavg * v(vdda)[0] * 1e6
echo "pfdcp_power_uw = $&pfdcp_power_uw"
wrdata pfdcp_settle.txt v(a7) v(b7) v(xdut.up) v(xdut.dn) v(vint) v(ckc) v(xdut.vg) v(vref) v(xdut.dump)
.endc
.end
