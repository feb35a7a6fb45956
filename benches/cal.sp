* cal: gt_dline + gt_osc + bias in one ngspice run (one mismatch draw): direct delays and oscillator periods
.option method=gear reltol=1e-4 klu
* KLU: with the default sparse solver the operating point of this deck fails at slow_cold
* (NaN in the prescaler); KLU converges. This deck has no .noise analysis, which KLU breaks.
vdd VDDA 0 {vdd}
vss VSSA 0 0
xbias VDDA VSSA PD IB_DL IB_CP IB_OTA gt_bias
xlcp IB_CP IB_CP 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vc1 c1s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc1 c1s CLK1 200
vc2 c2s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc2 c2s CLK2 200
vpd pd_s 0 0
rpd pd_s PD 200
vq1 q1_s 0 pwl(0 0 11.6n 0 11.68n {vdd})
rq1 q1_s Q1 200
vq2 q2_s 0 pwl(0 0 19.6n 0 19.68n {vdd})
rq2 q2_s Q2 200
vq3 q3_s 0 pwl(0 0 27.6n 0 27.68n {vdd})
rq3 q3_s Q3 200
vq4 q4_s 0 pwl(0 0 35.6n 0 35.68n {vdd})
rq4 q4_s Q4 200
vq5 q5_s 0 pwl(0 0 43.6n 0 43.68n {vdd})
rq5 q5_s Q5 200
vq6 q6_s 0 pwl(0 0 51.6n 0 51.68n {vdd})
rq6 q6_s Q6 200
vq7 q7_s 0 pwl(0 0 59.6n 0 59.68n {vdd})
rq7 q7_s Q7 200
vcals cals_s 0 pwl(0 0 68n 0 68.08n {vdd})
rcals cals_s CALS 200
vcpath cpath_s 0 pwl(0 0 244n 0 244.08n {vdd})
rcpath cpath_s CPATH 200
vcsel1 csel1_s 0 pwl(0 0 90n 0 90.08n {vdd} 398n {vdd} 398.08n 0)
rcsel1 csel1_s CSEL1 200
vcsel2 csel2_s 0 pwl(0 0 112n 0 112.08n {vdd} 376n {vdd} 376.08n 0)
rcsel2 csel2_s CSEL2 200
vcsel3 csel3_s 0 pwl(0 0 134n 0 134.08n {vdd} 354n {vdd} 354.08n 0)
rcsel3 csel3_s CSEL3 200
vcsel4 csel4_s 0 pwl(0 0 156n 0 156.08n {vdd} 332n {vdd} 332.08n 0)
rcsel4 csel4_s CSEL4 200
vcsel5 csel5_s 0 pwl(0 0 178n 0 178.08n {vdd} 310n {vdd} 310.08n 0)
rcsel5 csel5_s CSEL5 200
vcsel6 csel6_s 0 pwl(0 0 200n 0 200.08n {vdd} 288n {vdd} 288.08n 0)
rcsel6 csel6_s CSEL6 200
vcsel7 csel7_s 0 pwl(0 0 222n 0 222.08n {vdd} 266n {vdd} 266.08n 0)
rcsel7 csel7_s CSEL7 200
vosc_en osc_en_s 0 pwl(0 0 69n 0 69.08n {vdd} 89.5n {vdd} 89.58n 0 91n 0 91.08n {vdd} 
+ 111.5n {vdd} 111.58n 0 113n 0 113.08n {vdd} 133.5n {vdd} 133.58n 0 135n 0 135.08n {vdd} 
+ 155.5n {vdd} 155.58n 0 157n 0 157.08n {vdd} 177.5n {vdd} 177.58n 0 179n 0 179.08n {vdd} 
+ 199.5n {vdd} 199.58n 0 201n 0 201.08n {vdd} 221.5n {vdd} 221.58n 0 223n 0 223.08n {vdd} 
+ 243.5n {vdd} 243.58n 0 245n 0 245.08n {vdd} 265.5n {vdd} 265.58n 0 267n 0 267.08n {vdd} 
+ 287.5n {vdd} 287.58n 0 289n 0 289.08n {vdd} 309.5n {vdd} 309.58n 0 311n 0 311.08n {vdd} 
+ 331.5n {vdd} 331.58n 0 333n 0 333.08n {vdd} 353.5n {vdd} 353.58n 0 355n 0 355.08n {vdd} 
+ 375.5n {vdd} 375.58n 0 377n 0 377.08n {vdd} 397.5n {vdd} 397.58n 0 399n 0 399.08n {vdd} 
+ 419.5n {vdd} 419.58n 0)
rosc_en osc_en_s OSC_EN 200
vtag tag 0 pwl(0 0 11.6n 0 11.61n 1 19.6n 1 19.61n 2 27.6n 2 27.61n 3 35.6n 3 35.61n 4 43.6n 4
+ 43.61n 5 51.6n 5 51.61n 6 59.6n 6 59.61n 7 68n 7 68.01n 8 90n 8 90.01n 9 112n 9 112.01n 10 134n
+ 10 134.01n 11 156n 11 156.01n 12 178n 12 178.01n 13 200n 13 200.01n 14 222n 14 222.01n 15 244n
+ 15 244.01n 23 266n 23 266.01n 22 288n 22 288.01n 21 310n 21 310.01n 20 332n 20 332.01n 19 354n
+ 19 354.01n 18 376n 18 376.01n 17 398n 17 398.01n 16)
xdl VDDA VSSA PD CLK1 CLK2 OSC_IN CALS CPATH Q1 Q2 Q3 Q4 Q5 Q6 Q7 CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6
+ CSEL7 IB_DL A7 B7 ck1 sel1 sel2 sel3 sel4 sel5 sel6 sel7 gt_dline
xosc VDDA VSSA PD OSC_EN CPATH A7 B7 OSC_IN OSC_DIV gt_osc
* A7 and B7 loads as in the core: the PFD gates of gt_pfdcp as three inverters of their sizes
* each, gt_osc's own inputs, and the 8 fF wire
xa1p an1 A7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xa1n an1 A7 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xa2p an2 A7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xa2n an2 A7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xa3p an3 A7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xa3n an3 A7 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xb1p bn1 B7 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xb1n bn1 B7 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xb2p bn2 B7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xb2n bn2 B7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xb3p bn3 B7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xb3n bn3 B7 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xcwa A7 0 cparasitic c=8f
xcwb B7 0 cparasitic c=8f
* the logic input on OSC_DIV
xldp ld OSC_DIV VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xldn ld OSC_DIV 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* OSC_IN wire from gt_osc to the path-input muxes (it left the cell when gt_osc was drawn)
xcwo OSC_IN 0 cparasitic c=2f
.save v(VDDA) v(A7) v(B7) v(CLK1) v(tag) v(OSC_EN) v(xdl.rx1) v(xdl.rx2)
.tran 10p 420n
.control
set wr_singlescale
set wr_vecnames
run
wrdata cal.txt v(VDDA) v(A7) v(B7) v(CLK1) v(tag) v(OSC_EN) v(xdl.rx1) v(xdl.rx2)
.endc
.end
