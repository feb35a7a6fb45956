* cal: gt_dline + gt_osc + bias, each setting from its own operating point in one run
.option method=trap reltol=1e-4 klu
* KLU, because the default solver's operating point fails at slow_cold (doc/benches.md)
.param code=0 osc=0 cpath=0
vdd VDDA 0 {vdd}
vss VSSA 0 0
xbias VDDA VSSA PD IB_DL IB_CP IB_OTA gt_bias
xlcp IB_CP IB_CP 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlota IB_OTA IB_OTA 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vc1 c1s 0 pulse(0 {vdd} 0.5n 80p 80p 1.92n 4n)
rc1 c1s CLK1 200
vc2 c2s 0 pulse(0 {vdd} 0.5n 80p 80p 1.92n 4n)
rc2 c2s CLK2 200
vpd pd_s 0 0
rpd pd_s PD 200
* the codes stay at 7 in the oscillator settings, as the logic leaves them
vq1 q1_s 0 {vdd*max(code >= 1, osc)}
rq1 q1_s Q1 200
vq2 q2_s 0 {vdd*max(code >= 2, osc)}
rq2 q2_s Q2 200
vq3 q3_s 0 {vdd*max(code >= 3, osc)}
rq3 q3_s Q3 200
vq4 q4_s 0 {vdd*max(code >= 4, osc)}
rq4 q4_s Q4 200
vq5 q5_s 0 {vdd*max(code >= 5, osc)}
rq5 q5_s Q5 200
vq6 q6_s 0 {vdd*max(code >= 6, osc)}
rq6 q6_s Q6 200
vq7 q7_s 0 {vdd*max(code >= 7, osc)}
rq7 q7_s Q7 200
vcals cals_s 0 {vdd*osc}
rcals cals_s CALS 200
vcpath cpath_s 0 {vdd*cpath}
rcpath cpath_s CPATH 200
* cells 1..D into path a
vcsel1 csel1_s 0 {vdd*osc*(code >= 1)}
rcsel1 csel1_s CSEL1 200
vcsel2 csel2_s 0 {vdd*osc*(code >= 2)}
rcsel2 csel2_s CSEL2 200
vcsel3 csel3_s 0 {vdd*osc*(code >= 3)}
rcsel3 csel3_s CSEL3 200
vcsel4 csel4_s 0 {vdd*osc*(code >= 4)}
rcsel4 csel4_s CSEL4 200
vcsel5 csel5_s 0 {vdd*osc*(code >= 5)}
rcsel5 csel5_s CSEL5 200
vcsel6 csel6_s 0 {vdd*osc*(code >= 6)}
rcsel6 csel6_s CSEL6 200
vcsel7 csel7_s 0 {vdd*osc*(code >= 7)}
rcsel7 csel7_s CSEL7 200
vosc_en osc_en_s 0 pulse(0 {vdd*osc} 0.5n 80p 80p 1 2)
rosc_en osc_en_s OSC_EN 200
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
.save v(VDDA) v(A7) v(B7) v(CLK1) v(OSC_EN) v(OSC_IN) v(xdl.rx1) v(xdl.rx2)
.control
set wr_singlescale
set wr_vecnames
let direct = 1
let oscillator = 1

* run the direct settings, seven CLK1 edges each
* The direct settings take half the step cap and the tolerances of the oscillator settings,
* because at tt the 10 ps cap read the sum 0.5 ps short of a run at 5 ps.
if direct
  foreach d 0 1 2 3 4 5 6 7
    alterparam code = $d
    alterparam osc = 0
    alterparam cpath = 0
    reset
    option reltol=5e-5 abstol=5e-13 vntol=5e-7 chgtol=5e-15
    tran 5p 27.5n 0 5p
    wrdata direct{$d}.txt v(VDDA) v(A7) v(B7) v(CLK1) v(OSC_EN) v(xdl.rx1) v(xdl.rx2)
    destroy all
  end
end

* run Pa(0..7), then Pb(0..7)
* Each run lasts 21 laps of the last one's period, which leaves room for a loop up to 10 %
* slower than the last. The first is long enough for 16 laps of 3 ns (Pa(0) is 2.79 ns at
* slow_cold with the drawn gt_osc).
if oscillator
  set tstop = 62n
  foreach p 0 1
    foreach d 0 1 2 3 4 5 6 7
      alterparam code = $d
      alterparam osc = 1
      alterparam cpath = $p
      reset
      tran 10p $tstop 0 10p
      if $p = 0
        wrdata pa{$d}.txt v(VDDA) v(A7) v(B7) v(CLK1) v(OSC_EN)
      else
        wrdata pb{$d}.txt v(VDDA) v(A7) v(B7) v(CLK1) v(OSC_EN)
      end
      let half = v(VDDA)[0] / 2
      meas tran lap_start when v(OSC_IN)=$&half rise=3
      meas tran lap_end when v(OSC_IN)=$&half rise=7
      let next = 0.5n + 21 * (lap_end - lap_start) / 4
      set tstop = "$&next"
      destroy all
    end
  end
end
.endc
.end
