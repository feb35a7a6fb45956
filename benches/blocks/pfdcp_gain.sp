* gt_pfdcp block bench: pump gain fit from single skew steps, fed by gt_bias
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vcals cals 0 0
vrst rst_s 0 pwl(0 {vdd} 81.45n {vdd} 81.53n 0)
rrst rst_s intrst 200

* bias on its own supply, IB_DL into the delay line's diode
xbias vddb 0 pd ibdl ibcp ibota gt_bias
xdio ibdl ibdl 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
xcdio ibdl 0 cap_cmim w=8u l=8u m=1
xw_ibdl ibdl 0 cparasitic c=6f
xw_ibcp ibcp 0 cparasitic c=6f
xw_ibota ibota 0 cparasitic c=6f

* A7 every 4 ns; B7 stepped by s = t(B7) - t(A7) for one cycle at a time
va a_s 0 pulse(0 {vdd} 1n 80p 80p 2.92n 4n)
vb b_s 0 pwl(0 0
* before and at release
+ 1.00n 0 1.08n {vdd} 4.00n {vdd} 4.08n 0
+ 5.00n 0 5.08n {vdd} 8.00n {vdd} 8.08n 0
+ 9.00n 0 9.08n {vdd} 12.00n {vdd} 12.08n 0
+ 13.00n 0 13.08n {vdd} 16.00n {vdd} 16.08n 0
+ 17.00n 0 17.08n {vdd} 20.00n {vdd} 20.08n 0
+ 21.00n 0 21.08n {vdd} 24.00n {vdd} 24.08n 0
+ 25.00n 0 25.08n {vdd} 28.00n {vdd} 28.08n 0
+ 29.00n 0 29.08n {vdd} 32.00n {vdd} 32.08n 0
+ 33.00n 0 33.08n {vdd} 36.00n {vdd} 36.08n 0
+ 37.00n 0 37.08n {vdd} 40.00n {vdd} 40.08n 0
+ 41.00n 0 41.08n {vdd} 44.00n {vdd} 44.08n 0
+ 45.00n 0 45.08n {vdd} 48.00n {vdd} 48.08n 0
+ 49.00n 0 49.08n {vdd} 52.00n {vdd} 52.08n 0
+ 53.00n 0 53.08n {vdd} 56.00n {vdd} 56.08n 0
+ 57.00n 0 57.08n {vdd} 60.00n {vdd} 60.08n 0
+ 61.00n 0 61.08n {vdd} 64.00n {vdd} 64.08n 0
+ 65.00n 0 65.08n {vdd} 68.00n {vdd} 68.08n 0
+ 69.00n 0 69.08n {vdd} 72.00n {vdd} 72.08n 0
+ 73.00n 0 73.08n {vdd} 76.00n {vdd} 76.08n 0
+ 77.00n 0 77.08n {vdd} 80.00n {vdd} 80.08n 0
+ 81.00n 0 81.08n {vdd} 84.00n {vdd} 84.08n 0
* settling after release
+ 85.00n 0 85.08n {vdd} 88.00n {vdd} 88.08n 0
+ 89.00n 0 89.08n {vdd} 92.00n {vdd} 92.08n 0
+ 93.00n 0 93.08n {vdd} 96.00n {vdd} 96.08n 0
+ 97.00n 0 97.08n {vdd} 100.00n {vdd} 100.08n 0
+ 101.00n 0 101.08n {vdd} 104.00n {vdd} 104.08n 0
+ 105.00n 0 105.08n {vdd} 108.00n {vdd} 108.08n 0
* mid level: each step followed by three zero-skew cycles
+ 109.05n 0 109.13n {vdd} 112.05n {vdd} 112.13n 0
+ 113.00n 0 113.08n {vdd} 116.00n {vdd} 116.08n 0
+ 117.00n 0 117.08n {vdd} 120.00n {vdd} 120.08n 0
+ 121.00n 0 121.08n {vdd} 124.00n {vdd} 124.08n 0
+ 124.95n 0 125.03n {vdd} 127.95n {vdd} 128.03n 0
+ 129.00n 0 129.08n {vdd} 132.00n {vdd} 132.08n 0
+ 133.00n 0 133.08n {vdd} 136.00n {vdd} 136.08n 0
+ 137.00n 0 137.08n {vdd} 140.00n {vdd} 140.08n 0
+ 141.10n 0 141.18n {vdd} 144.10n {vdd} 144.18n 0
+ 145.00n 0 145.08n {vdd} 148.00n {vdd} 148.08n 0
+ 149.00n 0 149.08n {vdd} 152.00n {vdd} 152.08n 0
+ 153.00n 0 153.08n {vdd} 156.00n {vdd} 156.08n 0
+ 156.90n 0 156.98n {vdd} 159.90n {vdd} 159.98n 0
+ 161.00n 0 161.08n {vdd} 164.00n {vdd} 164.08n 0
+ 165.00n 0 165.08n {vdd} 168.00n {vdd} 168.08n 0
+ 169.00n 0 169.08n {vdd} 172.00n {vdd} 172.08n 0
+ 173.20n 0 173.28n {vdd} 176.20n {vdd} 176.28n 0
+ 177.00n 0 177.08n {vdd} 180.00n {vdd} 180.08n 0
+ 181.00n 0 181.08n {vdd} 184.00n {vdd} 184.08n 0
+ 185.00n 0 185.08n {vdd} 188.00n {vdd} 188.08n 0
+ 188.80n 0 188.88n {vdd} 191.80n {vdd} 191.88n 0
+ 193.00n 0 193.08n {vdd} 196.00n {vdd} 196.08n 0
+ 197.00n 0 197.08n {vdd} 200.00n {vdd} 200.08n 0
+ 201.00n 0 201.08n {vdd} 204.00n {vdd} 204.08n 0
* walk up about 4 LSB
+ 205.20n 0 205.28n {vdd} 208.20n {vdd} 208.28n 0
+ 209.20n 0 209.28n {vdd} 212.20n {vdd} 212.28n 0
+ 213.00n 0 213.08n {vdd} 216.00n {vdd} 216.08n 0
+ 217.00n 0 217.08n {vdd} 220.00n {vdd} 220.08n 0
* high level
+ 220.95n 0 221.03n {vdd} 223.95n {vdd} 224.03n 0
+ 225.00n 0 225.08n {vdd} 228.00n {vdd} 228.08n 0
+ 229.00n 0 229.08n {vdd} 232.00n {vdd} 232.08n 0
+ 233.00n 0 233.08n {vdd} 236.00n {vdd} 236.08n 0
+ 237.05n 0 237.13n {vdd} 240.05n {vdd} 240.13n 0
+ 241.00n 0 241.08n {vdd} 244.00n {vdd} 244.08n 0
+ 245.00n 0 245.08n {vdd} 248.00n {vdd} 248.08n 0
+ 249.00n 0 249.08n {vdd} 252.00n {vdd} 252.08n 0
+ 252.90n 0 252.98n {vdd} 255.90n {vdd} 255.98n 0
+ 257.00n 0 257.08n {vdd} 260.00n {vdd} 260.08n 0
+ 261.00n 0 261.08n {vdd} 264.00n {vdd} 264.08n 0
+ 265.00n 0 265.08n {vdd} 268.00n {vdd} 268.08n 0
+ 269.10n 0 269.18n {vdd} 272.10n {vdd} 272.18n 0
+ 273.00n 0 273.08n {vdd} 276.00n {vdd} 276.08n 0
+ 277.00n 0 277.08n {vdd} 280.00n {vdd} 280.08n 0
+ 281.00n 0 281.08n {vdd} 284.00n {vdd} 284.08n 0
+ 284.80n 0 284.88n {vdd} 287.80n {vdd} 287.88n 0
+ 289.00n 0 289.08n {vdd} 292.00n {vdd} 292.08n 0
+ 293.00n 0 293.08n {vdd} 296.00n {vdd} 296.08n 0
+ 297.00n 0 297.08n {vdd} 300.00n {vdd} 300.08n 0
+ 301.20n 0 301.28n {vdd} 304.20n {vdd} 304.28n 0
+ 305.00n 0 305.08n {vdd} 308.00n {vdd} 308.08n 0
+ 309.00n 0 309.08n {vdd} 312.00n {vdd} 312.08n 0
+ 313.00n 0 313.08n {vdd} 316.00n {vdd} 316.08n 0
* walk down about 8 LSB
+ 316.80n 0 316.88n {vdd} 319.80n {vdd} 319.88n 0
+ 320.80n 0 320.88n {vdd} 323.80n {vdd} 323.88n 0
+ 324.80n 0 324.88n {vdd} 327.80n {vdd} 327.88n 0
+ 328.80n 0 328.88n {vdd} 331.80n {vdd} 331.88n 0
+ 333.00n 0 333.08n {vdd} 336.00n {vdd} 336.08n 0
+ 337.00n 0 337.08n {vdd} 340.00n {vdd} 340.08n 0
* low level
+ 341.05n 0 341.13n {vdd} 344.05n {vdd} 344.13n 0
+ 345.00n 0 345.08n {vdd} 348.00n {vdd} 348.08n 0
+ 349.00n 0 349.08n {vdd} 352.00n {vdd} 352.08n 0
+ 353.00n 0 353.08n {vdd} 356.00n {vdd} 356.08n 0
+ 356.95n 0 357.03n {vdd} 359.95n {vdd} 360.03n 0
+ 361.00n 0 361.08n {vdd} 364.00n {vdd} 364.08n 0
+ 365.00n 0 365.08n {vdd} 368.00n {vdd} 368.08n 0
+ 369.00n 0 369.08n {vdd} 372.00n {vdd} 372.08n 0
+ 373.10n 0 373.18n {vdd} 376.10n {vdd} 376.18n 0
+ 377.00n 0 377.08n {vdd} 380.00n {vdd} 380.08n 0
+ 381.00n 0 381.08n {vdd} 384.00n {vdd} 384.08n 0
+ 385.00n 0 385.08n {vdd} 388.00n {vdd} 388.08n 0
+ 388.90n 0 388.98n {vdd} 391.90n {vdd} 391.98n 0
+ 393.00n 0 393.08n {vdd} 396.00n {vdd} 396.08n 0
+ 397.00n 0 397.08n {vdd} 400.00n {vdd} 400.08n 0
+ 401.00n 0 401.08n {vdd} 404.00n {vdd} 404.08n 0
+ 405.20n 0 405.28n {vdd} 408.20n {vdd} 408.28n 0
+ 409.00n 0 409.08n {vdd} 412.00n {vdd} 412.08n 0
+ 413.00n 0 413.08n {vdd} 416.00n {vdd} 416.08n 0
+ 417.00n 0 417.08n {vdd} 420.00n {vdd} 420.08n 0
+ 420.80n 0 420.88n {vdd} 423.80n {vdd} 423.88n 0
+ 425.00n 0 425.08n {vdd} 428.00n {vdd} 428.08n 0
+ 429.00n 0 429.08n {vdd} 432.00n {vdd} 432.08n 0
+ 433.00n 0 433.08n {vdd} 436.00n {vdd} 436.08n 0)
ra a_s a7 200
rb b_s b7 200
xw_a7 a7 0 cparasitic c=8f
xw_b7 b7 0 cparasitic c=8f

* block index of each cycle for the fit: 0 unused, 1 mid, 2 high, 3 low
vtag tag 0 pwl(0 0 108.5n 0 108.51n 1 204.5n 1 204.51n 0 220.5n 0 220.51n 2
+ 316.5n 2 316.51n 0 340.5n 0 340.51n 3)

xdut vdda 0 pd cals a7 b7 ibcp ibota intrst vref vint ckc 0 0 0 0 0 0 0 0 gt_pfdcp
xw_vint vint 0 cparasitic c=10f
xw_vref vref 0 cparasitic c=10f
xw_ckc ckc 0 cparasitic c=12f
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

* KLU read the same figures as the default solver at tt for 6 % less CPU.
.option method=gear reltol=1e-4 klu
.save v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) v(vref) v(xdut.vg) i(vdda)
.option norefvalue
.tran 10p 437n
.control
run
set wr_vecnames
set wr_singlescale
* voltage across Cint: the pump's charge, free of the reference's slow moves
let vcint = v(vint) - v(xdut.vg)
wrdata pfdcp_gain.txt v(vdda) v(a7) v(b7) v(intrst) v(tag) v(vint) vcint
meas tran iavg avg i(vdda) from=109n to=437n
let pfdcp_power_uw = -iavg * v(vdda)[0] * 1e6
echo "pfdcp_power_uw = $&pfdcp_power_uw"
.endc
.end
