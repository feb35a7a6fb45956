* gigtick bias bench: gt_bias start-up from PD release, loaded as in the core, and the delay line bias lines
vdda vdda 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.08n 0)
rpd pdsrc pd 200
xdut vdda 0 pd ib_dl ib_cp ib_ota gt_bias
* IB_DL into the delay line itself (its starve mirror diode and four bias lines), clocks and
* controls held low; the CP's and the OTA's diode NMOS on the other outputs
vmdl ib_dl ib_dl_d 0
xdl vdda 0 pd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ib_dl_d a7 b7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline
vmcp ib_cp ib_cp_d 0
xlc ib_cp_d ib_cp_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmota ib_ota ib_ota_d 0
xlo ib_ota_d ib_ota_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcw1 ib_dl 0 cparasitic c=5f
xcw2 ib_cp 0 cparasitic c=5f
xcw3 ib_ota 0 cparasitic c=5f
.option method=gear reltol=1e-4 klu
* KLU: with the delay line on IB_DL the operating point fails at slow_cold with the default solver
* A 100 ps step cap: the deck has no clock, and 20 ps over 1 us read the same start times
* within 0.03 ns at tt and slow_cold for nine times the CPU (doc/runs.md, bench costs).
.tran 100p 520n
.save i(vmdl) i(vmcp) i(vmota) v(pd) v(ib_dl_d) v(xdl.vba) v(xdl.vbb) v(xdl.vbaf) v(xdl.vbbf)
.control
run
let iota = i(vmota)
let idl = i(vmdl)
let icp = i(vmcp)
meas tran iota_end avg iota from=420n to=500n
meas tran idl_end avg idl from=420n to=500n
meas tran icp_end avg icp from=420n to=500n
* settled: the last time the relative error falls through 2 % (fails if it never settles)
* A reference that has not started (below 1 uA, a tenth of nominal) by the end of the run
* has a start time of at least the run after release: that lower bound is printed.
if iota_end < 1u
  let start_ns = (500n - 20.08n)*1e9
  echo "note: IB_OTA did not start within the run; start_ns is the run length after release"
else
  let err1 = abs(iota/iota_end - 1)
  meas tran tset when err1=0.02 cross=last
  let start_ns = (tset - 20.08n)*1e9
end
if idl_end < 2u
  let vr_start_ns = (500n - 20.08n)*1e9
  echo "note: IB_DL did not start within the run; vr_start_ns is the run length after release"
else
  let err2 = abs(idl/idl_end - 1)
  meas tran tset2 when err2=0.02 cross=last
  let vr_start_ns = (tset2 - 20.08n)*1e9
end
* bias lines: the last time the worst of the diode node and the four lines leaves 1 mV of its
* settled value
meas tran vd_end avg v(ib_dl_d) from=420n to=500n
meas tran va_end avg v(xdl.vba) from=420n to=500n
meas tran vb_end avg v(xdl.vbb) from=420n to=500n
meas tran vaf_end avg v(xdl.vbaf) from=420n to=500n
meas tran vbf_end avg v(xdl.vbbf) from=420n to=500n
let e1 = abs(v(ib_dl_d) - vd_end)
let e2 = abs(v(xdl.vba) - va_end)
let e3 = abs(v(xdl.vbb) - vb_end)
let e4 = abs(v(xdl.vbaf) - vaf_end)
let e5 = abs(v(xdl.vbbf) - vbf_end)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let e14 = (e12 + e34 + abs(e12 - e34))/2
let eln = (e14 + e5 + abs(e14 - e5))/2
if vd_end < 0.2
  let lines_ns = (500n - 20.08n)*1e9
  echo "note: the delay line diode node did not start within the run; lines_ns is the run length after release"
else
  meas tran tset3 when eln=1m cross=last
  let lines_ns = (tset3 - 20.08n)*1e9
end
let ib_ota_ua = iota_end*1e6
let ib_dl_ua = idl_end*1e6
let ib_cp_ua = icp_end*1e6
echo "start_ns = $&start_ns"
echo "vr_start_ns = $&vr_start_ns"
echo "lines_ns = $&lines_ns"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_dl_ua = $&ib_dl_ua"
echo "ib_cp_ua = $&ib_cp_ua"
.endc
.end
