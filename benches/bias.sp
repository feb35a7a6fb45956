* gigtick bias bench: gt_bias start-up from PD release, loaded as in the core
vdda vdda 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.08n 0)
rpd pdsrc pd 200
xdut vdda 0 pd ib_dl ib_cp ib_ota gt_bias
* next-stage inputs: the dline's, the CP's and the OTA's diode NMOS
vmdl ib_dl ib_dl_d 0
xld ib_dl_d ib_dl_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2
vmcp ib_cp ib_cp_d 0
xlc ib_cp_d ib_cp_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmota ib_ota ib_ota_d 0
xlo ib_ota_d ib_ota_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcw1 ib_dl 0 cparasitic c=5f
xcw2 ib_cp 0 cparasitic c=5f
xcw3 ib_ota 0 cparasitic c=5f
.option method=gear reltol=1e-4
.tran 20p 1020n
.save i(vmdl) i(vmcp) i(vmota) v(pd)
.control
run
let iota = i(vmota)
let idl = i(vmdl)
let icp = i(vmcp)
meas tran iota_end avg iota from=900n to=1000n
meas tran idl_end avg idl from=900n to=1000n
meas tran icp_end avg icp from=900n to=1000n
* settled: the last time the relative error falls through 2 % (fails if it never settles)
* A reference that has not started (below 1 uA, a tenth of nominal) by the end of the run
* has a start time of at least the run after release: that lower bound is printed.
if iota_end < 1u
  let start_ns = (1000n - 20.08n)*1e9
  echo "note: IB_OTA did not start within the run; start_ns is the run length after release"
else
  let err1 = abs(iota/iota_end - 1)
  meas tran tset when err1=0.02 cross=last
  let start_ns = (tset - 20.08n)*1e9
end
if idl_end < 2u
  let vr_start_ns = (1000n - 20.08n)*1e9
  echo "note: IB_DL did not start within the run; vr_start_ns is the run length after release"
else
  let err2 = abs(idl/idl_end - 1)
  meas tran tset2 when err2=0.02 cross=last
  let vr_start_ns = (tset2 - 20.08n)*1e9
end
let ib_ota_ua = iota_end*1e6
let ib_dl_ua = idl_end*1e6
let ib_cp_ua = icp_end*1e6
echo "start_ns = $&start_ns"
echo "vr_start_ns = $&vr_start_ns"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_dl_ua = $&ib_dl_ua"
echo "ib_cp_ua = $&ib_cp_ua"
.endc
.end
