* gt_core: the analog core of gigtick, the five leaf cells joined, hand-written.
* Wire loads are the kit's cparasitic on the nets between blocks, estimated from the
* floorplan (blocks in one row, about 60 um a block): 0.1 fF/um on metal 2/3.
*   a7, b7      dline -> pfdcp and osc, about 80 um          8 fF
*   ckc         pfdcp -> 7 comparators along the flash      12 fF
*   vint        integrator -> 7 comparator inputs           10 fF
*   vref        ladder -> integrator and dump node          10 fF
*   d1..d7      flash -> select latches in the dline         6 fF each
*   q1..q7      select latches -> code injection, logic      6 fF each
*   ck1         dline receiver -> CKC gate in the pfdcp      6 fF
*   osc_in      osc -> path-input muxes                      4 fF
*   ib_*        bias -> block diode devices                  6 fF each
* Ports: supplies, the macro's analog inputs, the logic's controls in, Q (the selects the
* line applies) and OSC_DIV out, and VINT, VREF for observation in benches.
.subckt gt_core VDDA VSSA PD CLK1 CLK2 CALS CPATH CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7
+ OSC_EN INT_RST Q1 Q2 Q3 Q4 Q5 Q6 Q7 OSC_DIV VINT VREF
xbias VDDA VSSA PD ib_dl ib_cp ib_ota gt_bias
xdl VDDA VSSA PD CLK1 CLK2 osc_in CALS CPATH d1 d2 d3 d4 d5 d6 d7
+ CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7 ib_dl a7 b7 ck1 Q1 Q2 Q3 Q4 Q5 Q6 Q7 gt_dline
xpc VDDA VSSA PD CALS a7 b7 ib_cp ib_ota INT_RST VREF VINT ckc ck1 Q1 Q2 Q3 Q4 Q5 Q6 Q7 gt_pfdcp
xfl VDDA VSSA PD VINT ckc VREF d1 d2 d3 d4 d5 d6 d7 gt_flash
xos VDDA VSSA PD OSC_EN CPATH a7 b7 osc_in OSC_DIV gt_osc
xw_a7 a7 VSSA cparasitic c=8f
xw_b7 b7 VSSA cparasitic c=8f
xw_ckc ckc VSSA cparasitic c=12f
xw_vint VINT VSSA cparasitic c=10f
xw_vref VREF VSSA cparasitic c=10f
xw_q1 Q1 VSSA cparasitic c=6f
xw_q2 Q2 VSSA cparasitic c=6f
xw_q3 Q3 VSSA cparasitic c=6f
xw_q4 Q4 VSSA cparasitic c=6f
xw_q5 Q5 VSSA cparasitic c=6f
xw_q6 Q6 VSSA cparasitic c=6f
xw_q7 Q7 VSSA cparasitic c=6f
xw_d1 d1 VSSA cparasitic c=6f
xw_d2 d2 VSSA cparasitic c=6f
xw_d3 d3 VSSA cparasitic c=6f
xw_d4 d4 VSSA cparasitic c=6f
xw_d5 d5 VSSA cparasitic c=6f
xw_d6 d6 VSSA cparasitic c=6f
xw_d7 d7 VSSA cparasitic c=6f
xw_ck1 ck1 VSSA cparasitic c=6f
xw_osc osc_in VSSA cparasitic c=4f
xw_ibdl ib_dl VSSA cparasitic c=6f
xw_ibcp ib_cp VSSA cparasitic c=6f
xw_ibota ib_ota VSSA cparasitic c=6f
.ends gt_core
