v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 80 0 0 {name=p3 lab=PD}
C {opin.sym} -200 120 0 0 {name=p4 lab=IB_DL}
C {opin.sym} -200 160 0 0 {name=p5 lab=IB_CP}
C {opin.sym} -200 200 0 0 {name=p6 lab=IB_OTA}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDDA}
T {PD inverter: drives the PMOS clamps; l=0.5u, off in PD (2.5 nA at 0.13u), PDB needs no speed} 140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} 600 0 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=VSSA}
T {PD inverter pull-down} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=VN}
C {lab_pin.sym} 1060 30 0 1 {name=l10 lab=VSSA}
C {lab_pin.sym} 1020 0 0 0 {name=l11 lab=VN}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSSA}
T {beta multiplier diode, long L for low lambda} 980 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MB2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=VP}
C {lab_pin.sym} 1480 30 0 1 {name=l14 lab=VS}
C {lab_pin.sym} 1440 0 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=VSSA}
T {K = 4 copies of XMB1: sets I*R = dVgs} 1400 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=RB w=1e-6 l=69.6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 1880 30 0 1 {name=l18 lab=RBF}
T {rppd sets 5 uA: I ~ 1/(beta R^2); 0.6 % shorter than 70u for the PD footers' 0.2 kOhm in series} 1820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2320 30 0 1 {name=l20 lab=VP}
C {lab_pin.sym} 2280 0 0 0 {name=l21 lab=VP}
C {lab_pin.sym} 2320 0 0 1 {name=l22 lab=VDDA}
T {PMOS mirror diode, long L} 2240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 220 330 0 1 {name=l24 lab=VN}
C {lab_pin.sym} 180 300 0 0 {name=l25 lab=VP}
C {lab_pin.sym} 220 300 0 1 {name=l26 lab=VDDA}
T {PMOS mirror, 1:1 with XMB3} 140 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 300 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 640 330 0 1 {name=l28 lab=SUB}
C {lab_pin.sym} 600 300 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 640 300 0 1 {name=l30 lab=VDDA}
T {copies the branch current: SUB high once the loop runs} 560 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MS2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l31 lab=SUB}
C {lab_pin.sym} 1060 330 0 1 {name=l32 lab=SUBF}
C {lab_pin.sym} 1020 300 0 0 {name=l33 lab=PDB}
C {lab_pin.sym} 1060 300 0 1 {name=l34 lab=VSSA}
T {weak sink, about 1 uA: SUB low while no current flows} 980 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 300 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1480 330 0 1 {name=l36 lab=SUB}
C {lab_pin.sym} 1440 300 0 0 {name=l37 lab=PDB}
C {lab_pin.sym} 1480 300 0 1 {name=l38 lab=VDDA}
T {PD: SUB to VDDA, start-up off} 1400 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 300 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 270 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1900 330 0 1 {name=l40 lab=VN}
C {lab_pin.sym} 1860 300 0 0 {name=l41 lab=SUB}
C {lab_pin.sym} 1900 300 0 1 {name=l42 lab=VDDA}
T {start-up: injects into VN while SUB is low, fully off at SUB = VDDA} 1820 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 2320 330 0 1 {name=l44 lab=VP}
C {lab_pin.sym} 2280 300 0 0 {name=l45 lab=PDB}
C {lab_pin.sym} 2320 300 0 1 {name=l46 lab=VDDA}
T {PD: PMOS gates to VDDA} 2240 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l47 lab=VN}
C {lab_pin.sym} 220 630 0 1 {name=l48 lab=VSSA}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 220 600 0 1 {name=l50 lab=VSSA}
T {PD: NMOS gates to VSSA} 140 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MO1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 640 630 0 1 {name=l52 lab=IB_OTA}
C {lab_pin.sym} 600 600 0 0 {name=l53 lab=VP}
C {lab_pin.sym} 640 600 0 1 {name=l54 lab=VDDA}
T {IB_OTA = 2 x 5 uA} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MDF l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l55 lab=DBOT}
C {lab_pin.sym} 1060 630 0 1 {name=l56 lab=DBOT2}
C {lab_pin.sym} 1020 600 0 0 {name=l57 lab=PDB}
C {lab_pin.sym} 1060 600 0 1 {name=l58 lab=VSSA}
T {divider footer, off in PD: VSET then rises to VDDA and turns XMVB off, so the clamped VG no longer reaches the OTA (gate tunnelling of the pair and the mirror path); NMOS at 0.13u leaks least per siemens; upper of a stack of two (one leaked 3 nA at fast_hot); 1 kOhm together, as the old header} 980 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1460 600 0 0 {name=RD1 w=0.5e-6 l=384e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 570 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1460 630 0 1 {name=l60 lab=VSET}
T {upper 2 units: VSET = VDDA/3, 3 uA} 1400 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 600 0 0 {name=RD2 w=0.5e-6 l=192e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 570 0 1 {name=l61 lab=VSET}
C {lab_pin.sym} 1880 630 0 1 {name=l62 lab=DBOT}
T {lower unit of the divider} 1820 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=MT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 2320 630 0 1 {name=l64 lab=TAIL}
C {lab_pin.sym} 2280 600 0 0 {name=l65 lab=VP}
C {lab_pin.sym} 2320 600 0 1 {name=l66 lab=VDDA}
T {V/R OTA tail, 5 uA from the beta multiplier} 2240 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MVA l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 220 930 0 1 {name=l68 lab=NA}
C {lab_pin.sym} 180 900 0 0 {name=l69 lab=VR}
C {lab_pin.sym} 220 900 0 1 {name=l70 lab=VDDA}
T {OTA + input (VR): PMOS pair fits VSET of 0.36 V} 140 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 900 0 0 {name=MVB l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 870 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 640 930 0 1 {name=l72 lab=VG}
C {lab_pin.sym} 600 900 0 0 {name=l73 lab=VSET}
C {lab_pin.sym} 640 900 0 1 {name=l74 lab=VDDA}
T {OTA - input (VSET)} 560 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l75 lab=NA}
C {lab_pin.sym} 1060 930 0 1 {name=l76 lab=NS}
C {lab_pin.sym} 1020 900 0 0 {name=l77 lab=NA}
C {lab_pin.sym} 1060 900 0 1 {name=l78 lab=VSSA}
T {OTA mirror load diode} 980 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 900 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 870 0 1 {name=l79 lab=VG}
C {lab_pin.sym} 1480 930 0 1 {name=l80 lab=NS}
C {lab_pin.sym} 1440 900 0 0 {name=l81 lab=NA}
C {lab_pin.sym} 1480 900 0 1 {name=l82 lab=VSSA}
T {OTA mirror load output} 1400 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 900 0 0 {name=MNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 870 0 1 {name=l83 lab=NS}
C {lab_pin.sym} 1900 930 0 1 {name=l84 lab=NSF}
C {lab_pin.sym} 1860 900 0 0 {name=l85 lab=PDB}
C {lab_pin.sym} 1900 900 0 1 {name=l86 lab=VSSA}
T {PD footer, upper of a stack of two: in PD the pair gates sit at 0 V and conduct from the clamped VG; one 4u footer at full VDS leaked 10 nA at fast_hot; w=1u: the 5 uA tail drops a few mV here, common to both loads} 1820 960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MVR_P l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2320 930 0 1 {name=l88 lab=VR}
C {lab_pin.sym} 2280 900 0 0 {name=l89 lab=VG}
C {lab_pin.sym} 2320 900 0 1 {name=l90 lab=VDDA}
T {V/R output: 10 uA = VSET/R into XRVR} 2240 960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RVR w=1e-6 l=154e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 1 {name=l91 lab=VR}
C {lab_pin.sym} 200 1230 0 1 {name=l92 lab=VSSA}
T {40 kOhm: 0.4 V / 10 uA; tau of the cells tracks this R} 140 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 620 1200 0 0 {name=CC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l93 lab=VG}
C {lab_pin.sym} 620 1230 0 1 {name=l94 lab=VDDA}
T {dominant pole at VG for the V/R loop} 560 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1060 1230 0 1 {name=l96 lab=VG}
C {lab_pin.sym} 1020 1200 0 0 {name=l97 lab=PDB}
C {lab_pin.sym} 1060 1200 0 1 {name=l98 lab=VDDA}
T {PD: V/R gates to VDDA} 980 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=MDL1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l_mdl1_s lab=VDDA}
C {lab_pin.sym} 2620 1230 0 1 {name=l_mdl1_d lab=IB_DL}
C {lab_pin.sym} 2580 1200 0 0 {name=l_mdl1_g lab=VG}
C {lab_pin.sym} 2620 1200 0 1 {name=l_mdl1_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1200 0 0 {name=MDL2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 1 {name=l_mdl2_s lab=VDDA}
C {lab_pin.sym} 2880 1230 0 1 {name=l_mdl2_d lab=IB_DL}
C {lab_pin.sym} 2840 1200 0 0 {name=l_mdl2_g lab=VG}
C {lab_pin.sym} 2880 1200 0 1 {name=l_mdl2_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1200 0 0 {name=MDL3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1170 0 1 {name=l_mdl3_s lab=VDDA}
C {lab_pin.sym} 3140 1230 0 1 {name=l_mdl3_d lab=IB_DL}
C {lab_pin.sym} 3100 1200 0 0 {name=l_mdl3_g lab=VG}
C {lab_pin.sym} 3140 1200 0 1 {name=l_mdl3_b lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 1200 0 0 {name=MDL4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 1 {name=l_mdl4_s lab=VDDA}
C {lab_pin.sym} 3400 1230 0 1 {name=l_mdl4_d lab=IB_DL}
C {lab_pin.sym} 3360 1200 0 0 {name=l_mdl4_g lab=VG}
C {lab_pin.sym} 3400 1200 0 1 {name=l_mdl4_b lab=VDDA}
T {IB_DL = 4 x 10 uA, tracks VDDA/R; four separate units so their mismatch averages (the diode in gt_dline is sized for 40 uA)} 2560 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1900 1230 0 1 {name=l104 lab=IB_CP}
C {lab_pin.sym} 1860 1200 0 0 {name=l105 lab=VG}
C {lab_pin.sym} 1900 1200 0 1 {name=l106 lab=VDDA}
T {IB_CP = 10 uA, tracks VDDA/R} 1820 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1500 0 0 {name=MBF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1470 0 1 {name=l107 lab=RBF}
C {lab_pin.sym} 640 1530 0 1 {name=l108 lab=RBF2}
C {lab_pin.sym} 600 1500 0 0 {name=l109 lab=PDB}
C {lab_pin.sym} 640 1500 0 1 {name=l110 lab=VSSA}
T {PD footer under XRB, upper of a stack of two: VP is clamped to VDDA in PD and XMB2 (8u/2u at VGS = 0) leaked 66 nA into XRB at fast_hot, 6 nA over one footer; the two add about 0.2 kOhm to XRB} 560 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MNF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l111 lab=NSF}
C {lab_pin.sym} 1060 1530 0 1 {name=l112 lab=VSSA}
C {lab_pin.sym} 1020 1500 0 0 {name=l113 lab=PDB}
C {lab_pin.sym} 1060 1500 0 1 {name=l114 lab=VSSA}
T {PD footer, lower of the stack with XMNF: two off in series leak far less than one} 980 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1500 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 1 {name=l115 lab=SUBF}
C {lab_pin.sym} 1480 1530 0 1 {name=l116 lab=VSSA}
C {lab_pin.sym} 1440 1500 0 0 {name=l117 lab=PDB}
C {lab_pin.sym} 1480 1500 0 1 {name=l118 lab=VSSA}
T {short NMOS in series under XMS2: long-L NMOS leaks more than short here (1.4 nA at fast_hot); the stack cuts it} 1400 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1500 0 0 {name=MBF2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l119 lab=RBF2}
C {lab_pin.sym} 1900 1530 0 1 {name=l120 lab=VSSA}
C {lab_pin.sym} 1860 1500 0 0 {name=l121 lab=PDB}
C {lab_pin.sym} 1900 1500 0 1 {name=l122 lab=VSSA}
T {PD footer under XRB, lower of the stack with XMBF} 1820 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MDF2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l123 lab=DBOT2}
C {lab_pin.sym} 220 1830 0 1 {name=l124 lab=VSSA}
C {lab_pin.sym} 180 1800 0 0 {name=l125 lab=PDB}
C {lab_pin.sym} 220 1800 0 1 {name=l126 lab=VSSA}
T {divider footer, lower of the stack with XMDF} 140 1860 0 0 0.15 0.15 {}
