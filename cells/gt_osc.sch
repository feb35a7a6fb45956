v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OSC_EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CPATH}
C {ipin.sym} -400 200 0 0 {name=p6 lab=A7}
C {ipin.sym} -400 240 0 0 {name=p7 lab=B7}
C {opin.sym} -400 280 0 0 {name=p8 lab=OSC_IN}
C {opin.sym} -400 320 0 0 {name=p9 lab=OSC_DIV}
T {Enable: en = OSC_EN and not PD; path select b = CPATH ? B7 : A7} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IPDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {PD to PDB, minimum} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=IPDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=VSSA}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=NENPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=en_n}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=OSC_EN}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDDA}
T {en_n low while running; resets the prescaler} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=NENPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=en_n}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=NENNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=en_n}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=nen_m}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=OSC_EN}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=NENNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=nen_m}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=VSSA}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=pdb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=IENP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=en}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=en_n}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDDA}
T {en} 1520 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=IENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=en}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=en_n}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=ICPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 2100 30 0 1 {name=l34 lab=cpathb}
C {lab_pin.sym} 2060 0 0 0 {name=l35 lab=CPATH}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=VDDA}
T {CPATH to CPATHB} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=ICPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l37 lab=cpathb}
C {lab_pin.sym} 2360 30 0 1 {name=l38 lab=VSSA}
C {lab_pin.sym} 2320 0 0 0 {name=l39 lab=CPATH}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=NBAPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 2620 30 0 1 {name=l42 lab=ba_n}
C {lab_pin.sym} 2580 0 0 0 {name=l43 lab=A7}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=VDDA}
T {A7 when CPATH = 0: one inverter input on A7} 2560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 0 0 {name=NBAPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2880 30 0 1 {name=l46 lab=ba_n}
C {lab_pin.sym} 2840 0 0 0 {name=l47 lab=cpathb}
C {lab_pin.sym} 2880 0 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=NBANA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l49 lab=ba_n}
C {lab_pin.sym} 20 270 0 1 {name=l50 lab=nba_m}
C {lab_pin.sym} -20 240 0 0 {name=l51 lab=A7}
C {lab_pin.sym} 20 240 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=NBANB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l53 lab=nba_m}
C {lab_pin.sym} 280 270 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 240 240 0 0 {name=l55 lab=cpathb}
C {lab_pin.sym} 280 240 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=NBBPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 540 270 0 1 {name=l58 lab=bb_n}
C {lab_pin.sym} 500 240 0 0 {name=l59 lab=B7}
C {lab_pin.sym} 540 240 0 1 {name=l60 lab=VDDA}
T {B7 when CPATH = 1, same gate} 480 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=NBBPB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 800 270 0 1 {name=l62 lab=bb_n}
C {lab_pin.sym} 760 240 0 0 {name=l63 lab=CPATH}
C {lab_pin.sym} 800 240 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=NBBNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l65 lab=bb_n}
C {lab_pin.sym} 1060 270 0 1 {name=l66 lab=nbb_m}
C {lab_pin.sym} 1020 240 0 0 {name=l67 lab=B7}
C {lab_pin.sym} 1060 240 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=NBBNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l69 lab=nbb_m}
C {lab_pin.sym} 1320 270 0 1 {name=l70 lab=VSSA}
C {lab_pin.sym} 1280 240 0 0 {name=l71 lab=CPATH}
C {lab_pin.sym} 1320 240 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 240 0 0 {name=NBSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1580 270 0 1 {name=l74 lab=b}
C {lab_pin.sym} 1540 240 0 0 {name=l75 lab=ba_n}
C {lab_pin.sym} 1580 240 0 1 {name=l76 lab=VDDA}
T {b: the loop node after the dline path} 1520 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 240 0 0 {name=NBSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1840 270 0 1 {name=l78 lab=b}
C {lab_pin.sym} 1800 240 0 0 {name=l79 lab=bb_n}
C {lab_pin.sym} 1840 240 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 240 0 0 {name=NBSNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 210 0 1 {name=l81 lab=b}
C {lab_pin.sym} 2100 270 0 1 {name=l82 lab=nbs_m}
C {lab_pin.sym} 2060 240 0 0 {name=l83 lab=ba_n}
C {lab_pin.sym} 2100 240 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 240 0 0 {name=NBSNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 210 0 1 {name=l85 lab=nbs_m}
C {lab_pin.sym} 2360 270 0 1 {name=l86 lab=VSSA}
C {lab_pin.sym} 2320 240 0 0 {name=l87 lab=bb_n}
C {lab_pin.sym} 2360 240 0 1 {name=l88 lab=VSSA}
T {c = inverted, delayed b (sets the pulse width, ~0.15 ns at tt); one-shot start pulse on en rising} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=IC1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 20 510 0 1 {name=l90 lab=cd1}
C {lab_pin.sym} -20 480 0 0 {name=l91 lab=b}
C {lab_pin.sym} 20 480 0 1 {name=l92 lab=VDDA}
T {pulse-width delay, odd count inverts} -40 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=IC1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l93 lab=cd1}
C {lab_pin.sym} 280 510 0 1 {name=l94 lab=VSSA}
C {lab_pin.sym} 240 480 0 0 {name=l95 lab=b}
C {lab_pin.sym} 280 480 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CCD1 model=cap_cmim w=1.15e-6 l=1.14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 520 450 0 1 {name=l97 lab=cd1}
C {lab_pin.sym} 520 510 0 1 {name=l98 lab=VSSA}
T {delay load, 1.15 um wide for the 1.3 um2 MIM area rule} 480 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=IC2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 800 510 0 1 {name=l100 lab=cd2}
C {lab_pin.sym} 760 480 0 0 {name=l101 lab=cd1}
C {lab_pin.sym} 800 480 0 1 {name=l102 lab=VDDA}
T {pulse-width delay, odd count inverts} 740 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=IC2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l103 lab=cd2}
C {lab_pin.sym} 1060 510 0 1 {name=l104 lab=VSSA}
C {lab_pin.sym} 1020 480 0 0 {name=l105 lab=cd1}
C {lab_pin.sym} 1060 480 0 1 {name=l106 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1300 480 0 0 {name=CCD2 model=cap_cmim w=1.15e-6 l=1.14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1300 450 0 1 {name=l107 lab=cd2}
C {lab_pin.sym} 1300 510 0 1 {name=l108 lab=VSSA}
T {delay load} 1260 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=IC3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 450 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1580 510 0 1 {name=l110 lab=cd3}
C {lab_pin.sym} 1540 480 0 0 {name=l111 lab=cd2}
C {lab_pin.sym} 1580 480 0 1 {name=l112 lab=VDDA}
T {pulse-width delay, odd count inverts} 1520 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 480 0 0 {name=IC3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 450 0 1 {name=l113 lab=cd3}
C {lab_pin.sym} 1840 510 0 1 {name=l114 lab=VSSA}
C {lab_pin.sym} 1800 480 0 0 {name=l115 lab=cd2}
C {lab_pin.sym} 1840 480 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2080 480 0 0 {name=CCD3 model=cap_cmim w=1.15e-6 l=1.14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2080 450 0 1 {name=l117 lab=cd3}
C {lab_pin.sym} 2080 510 0 1 {name=l118 lab=VSSA}
T {delay load} 2040 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 480 0 0 {name=IC4P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 450 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 2360 510 0 1 {name=l120 lab=cd4}
C {lab_pin.sym} 2320 480 0 0 {name=l121 lab=cd3}
C {lab_pin.sym} 2360 480 0 1 {name=l122 lab=VDDA}
T {pulse-width delay, odd count inverts} 2300 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=IC4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l123 lab=cd4}
C {lab_pin.sym} 2620 510 0 1 {name=l124 lab=VSSA}
C {lab_pin.sym} 2580 480 0 0 {name=l125 lab=cd3}
C {lab_pin.sym} 2620 480 0 1 {name=l126 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2860 480 0 0 {name=CCD4 model=cap_cmim w=1.15e-6 l=1.14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 2860 450 0 1 {name=l127 lab=cd4}
C {lab_pin.sym} 2860 510 0 1 {name=l128 lab=VSSA}
T {delay load} 2820 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=IC5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 20 750 0 1 {name=l130 lab=c}
C {lab_pin.sym} -20 720 0 0 {name=l131 lab=cd4}
C {lab_pin.sym} 20 720 0 1 {name=l132 lab=VDDA}
T {pulse-width delay, odd count inverts} -40 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=IC5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l133 lab=c}
C {lab_pin.sym} 280 750 0 1 {name=l134 lab=VSSA}
C {lab_pin.sym} 240 720 0 0 {name=l135 lab=cd4}
C {lab_pin.sym} 280 720 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=IS1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 540 750 0 1 {name=l138 lab=sd1}
C {lab_pin.sym} 500 720 0 0 {name=l139 lab=en}
C {lab_pin.sym} 540 720 0 1 {name=l140 lab=VDDA}
T {one-shot delay, odd count: en_dn} 480 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=IS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l141 lab=sd1}
C {lab_pin.sym} 800 750 0 1 {name=l142 lab=VSSA}
C {lab_pin.sym} 760 720 0 0 {name=l143 lab=en}
C {lab_pin.sym} 800 720 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CSD1 model=cap_cmim w=1.5e-6 l=1.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1040 690 0 1 {name=l145 lab=sd1}
C {lab_pin.sym} 1040 750 0 1 {name=l146 lab=VSSA}
T {one-shot width ~0.3 ns} 1000 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=IS2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 1320 750 0 1 {name=l148 lab=sd2}
C {lab_pin.sym} 1280 720 0 0 {name=l149 lab=sd1}
C {lab_pin.sym} 1320 720 0 1 {name=l150 lab=VDDA}
T {one-shot delay} 1260 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=IS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l151 lab=sd2}
C {lab_pin.sym} 1580 750 0 1 {name=l152 lab=VSSA}
C {lab_pin.sym} 1540 720 0 0 {name=l153 lab=sd1}
C {lab_pin.sym} 1580 720 0 1 {name=l154 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1820 720 0 0 {name=CSD2 model=cap_cmim w=1.5e-6 l=1.5e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1820 690 0 1 {name=l155 lab=sd2}
C {lab_pin.sym} 1820 750 0 1 {name=l156 lab=VSSA}
T {one-shot width} 1780 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=IS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 2100 750 0 1 {name=l158 lab=en_dn}
C {lab_pin.sym} 2060 720 0 0 {name=l159 lab=sd2}
C {lab_pin.sym} 2100 720 0 1 {name=l160 lab=VDDA}
T {en_dn: falls ~0.3 ns after en rises} 2040 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 720 0 0 {name=IS3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l161 lab=en_dn}
C {lab_pin.sym} 2360 750 0 1 {name=l162 lab=VSSA}
C {lab_pin.sym} 2320 720 0 0 {name=l163 lab=sd2}
C {lab_pin.sym} 2360 720 0 1 {name=l164 lab=VSSA}
T {d = b.c.en OR start; OSC_IN = d OR delayed d: the rising edge passes, the falling edge is held, so the pulse widens} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=NX1PA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 20 990 0 1 {name=l166 lab=x1}
C {lab_pin.sym} -20 960 0 0 {name=l167 lab=b}
C {lab_pin.sym} 20 960 0 1 {name=l168 lab=VDDA}
T {b AND c AND en, inverted} -40 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=NX1PB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 280 990 0 1 {name=l170 lab=x1}
C {lab_pin.sym} 240 960 0 0 {name=l171 lab=c}
C {lab_pin.sym} 280 960 0 1 {name=l172 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=NX1PC l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 540 990 0 1 {name=l174 lab=x1}
C {lab_pin.sym} 500 960 0 0 {name=l175 lab=en}
C {lab_pin.sym} 540 960 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=NX1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l177 lab=x1}
C {lab_pin.sym} 800 990 0 1 {name=l178 lab=nx1_m1}
C {lab_pin.sym} 760 960 0 0 {name=l179 lab=b}
C {lab_pin.sym} 800 960 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=NX1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l181 lab=nx1_m1}
C {lab_pin.sym} 1060 990 0 1 {name=l182 lab=nx1_m2}
C {lab_pin.sym} 1020 960 0 0 {name=l183 lab=c}
C {lab_pin.sym} 1060 960 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=NX1NC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l185 lab=nx1_m2}
C {lab_pin.sym} 1320 990 0 1 {name=l186 lab=VSSA}
C {lab_pin.sym} 1280 960 0 0 {name=l187 lab=en}
C {lab_pin.sym} 1320 960 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=NX2PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l189 lab=VDDA}
C {lab_pin.sym} 1580 990 0 1 {name=l190 lab=x2}
C {lab_pin.sym} 1540 960 0 0 {name=l191 lab=en}
C {lab_pin.sym} 1580 960 0 1 {name=l192 lab=VDDA}
T {start pulse, inverted} 1520 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 960 0 0 {name=NX2PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 1840 990 0 1 {name=l194 lab=x2}
C {lab_pin.sym} 1800 960 0 0 {name=l195 lab=en_dn}
C {lab_pin.sym} 1840 960 0 1 {name=l196 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 960 0 0 {name=NX2NA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l197 lab=x2}
C {lab_pin.sym} 2100 990 0 1 {name=l198 lab=nx2_m}
C {lab_pin.sym} 2060 960 0 0 {name=l199 lab=en}
C {lab_pin.sym} 2100 960 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 960 0 0 {name=NX2NB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 930 0 1 {name=l201 lab=nx2_m}
C {lab_pin.sym} 2360 990 0 1 {name=l202 lab=VSSA}
C {lab_pin.sym} 2320 960 0 0 {name=l203 lab=en_dn}
C {lab_pin.sym} 2360 960 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 960 0 0 {name=NDDPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l205 lab=VDDA}
C {lab_pin.sym} 2620 990 0 1 {name=l206 lab=d}
C {lab_pin.sym} 2580 960 0 0 {name=l207 lab=x1}
C {lab_pin.sym} 2620 960 0 1 {name=l208 lab=VDDA}
T {d = b.c.en + start} 2560 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 960 0 0 {name=NDDPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 930 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 2880 990 0 1 {name=l210 lab=d}
C {lab_pin.sym} 2840 960 0 0 {name=l211 lab=x2}
C {lab_pin.sym} 2880 960 0 1 {name=l212 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NDDNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l213 lab=d}
C {lab_pin.sym} 20 1230 0 1 {name=l214 lab=ndd_m}
C {lab_pin.sym} -20 1200 0 0 {name=l215 lab=x1}
C {lab_pin.sym} 20 1200 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=NDDNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l217 lab=ndd_m}
C {lab_pin.sym} 280 1230 0 1 {name=l218 lab=VSSA}
C {lab_pin.sym} 240 1200 0 0 {name=l219 lab=x2}
C {lab_pin.sym} 280 1200 0 1 {name=l220 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MW1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 540 1230 0 1 {name=l222 lab=dd1}
C {lab_pin.sym} 500 1200 0 0 {name=l223 lab=d}
C {lab_pin.sym} 540 1200 0 1 {name=l224 lab=VDDA}
T {weak long pull-up: dd1 rises slowly after d falls (holds OSC_IN high)} 480 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MW1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l225 lab=dd1}
C {lab_pin.sym} 800 1230 0 1 {name=l226 lab=VSSA}
C {lab_pin.sym} 760 1200 0 0 {name=l227 lab=d}
C {lab_pin.sym} 800 1200 0 1 {name=l228 lab=VSSA}
T {strong pull-down: dd1 follows the rising edge of d at once} 740 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CWD1 model=cap_cmim w=1.15e-6 l=1.14e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l229 lab=dd1}
C {lab_pin.sym} 1040 1230 0 1 {name=l230 lab=VSSA}
T {widening capacitor: falling edge of OSC_IN held ~0.15 ns at tt: shorter than the fastest loop (all cells out of the path), so each lap gives a fresh rising edge} 1000 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=IDNP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l231 lab=VDDA}
C {lab_pin.sym} 1320 1230 0 1 {name=l232 lab=d_n}
C {lab_pin.sym} 1280 1200 0 0 {name=l233 lab=d}
C {lab_pin.sym} 1320 1200 0 1 {name=l234 lab=VDDA}
T {d inverted: the rising edge path} 1260 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=IDNN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l235 lab=d_n}
C {lab_pin.sym} 1580 1230 0 1 {name=l236 lab=VSSA}
C {lab_pin.sym} 1540 1200 0 0 {name=l237 lab=d}
C {lab_pin.sym} 1580 1200 0 1 {name=l238 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1200 0 0 {name=NOIPA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 1840 1230 0 1 {name=l240 lab=oi}
C {lab_pin.sym} 1800 1200 0 0 {name=l241 lab=d_n}
C {lab_pin.sym} 1840 1200 0 1 {name=l242 lab=VDDA}
T {d OR delayed d} 1780 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=NOIPB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l243 lab=VDDA}
C {lab_pin.sym} 2100 1230 0 1 {name=l244 lab=oi}
C {lab_pin.sym} 2060 1200 0 0 {name=l245 lab=dd1}
C {lab_pin.sym} 2100 1200 0 1 {name=l246 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=NOINA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 1 {name=l247 lab=oi}
C {lab_pin.sym} 2360 1230 0 1 {name=l248 lab=noi_m}
C {lab_pin.sym} 2320 1200 0 0 {name=l249 lab=d_n}
C {lab_pin.sym} 2360 1200 0 1 {name=l250 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=NOINB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l251 lab=noi_m}
C {lab_pin.sym} 2620 1230 0 1 {name=l252 lab=VSSA}
C {lab_pin.sym} 2580 1200 0 0 {name=l253 lab=dd1}
C {lab_pin.sym} 2620 1200 0 1 {name=l254 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1200 0 0 {name=IO1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 1 {name=l255 lab=VDDA}
C {lab_pin.sym} 2880 1230 0 1 {name=l256 lab=oi_n}
C {lab_pin.sym} 2840 1200 0 0 {name=l257 lab=oi}
C {lab_pin.sym} 2880 1200 0 1 {name=l258 lab=VDDA}
T {OSC_IN buffer} 2820 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=IO1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l259 lab=oi_n}
C {lab_pin.sym} 20 1470 0 1 {name=l260 lab=VSSA}
C {lab_pin.sym} -20 1440 0 0 {name=l261 lab=oi}
C {lab_pin.sym} 20 1440 0 1 {name=l262 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=IO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l263 lab=VDDA}
C {lab_pin.sym} 280 1470 0 1 {name=l264 lab=OSC_IN}
C {lab_pin.sym} 240 1440 0 0 {name=l265 lab=oi_n}
C {lab_pin.sym} 280 1440 0 1 {name=l266 lab=VDDA}
T {drives the two dline input gates and wire} 220 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=IO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l267 lab=OSC_IN}
C {lab_pin.sym} 540 1470 0 1 {name=l268 lab=VSSA}
C {lab_pin.sym} 500 1440 0 0 {name=l269 lab=oi_n}
C {lab_pin.sym} 540 1440 0 1 {name=l270 lab=VSSA}
T {TSPC divide-by-16 prescaler: four ripple TSPC toggle stages, held reset (output low) while en = 0} 0 1580 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=IK1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 20 1710 0 1 {name=l274 lab=ck_n}
C {lab_pin.sym} -20 1680 0 0 {name=l275 lab=OSC_IN}
C {lab_pin.sym} 20 1680 0 1 {name=l276 lab=VDDA}
T {prescaler clock buffer} -40 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1680 0 0 {name=IK1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l277 lab=ck_n}
C {lab_pin.sym} 280 1710 0 1 {name=l278 lab=VSSA}
C {lab_pin.sym} 240 1680 0 0 {name=l279 lab=OSC_IN}
C {lab_pin.sym} 280 1680 0 1 {name=l280 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=IK2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 540 1710 0 1 {name=l282 lab=ck1}
C {lab_pin.sym} 500 1680 0 0 {name=l283 lab=ck_n}
C {lab_pin.sym} 540 1680 0 1 {name=l284 lab=VDDA}
T {ck1 low while stopped} 480 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1680 0 0 {name=IK2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l285 lab=ck1}
C {lab_pin.sym} 800 1710 0 1 {name=l286 lab=VSSA}
C {lab_pin.sym} 760 1680 0 0 {name=l287 lab=ck_n}
C {lab_pin.sym} 800 1680 0 1 {name=l288 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1680 0 0 {name=MT11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 0 1 {name=l289 lab=VDDA}
C {lab_pin.sym} 1060 1710 0 1 {name=l290 lab=tn1_1}
C {lab_pin.sym} 1020 1680 0 0 {name=l291 lab=ck2}
C {lab_pin.sym} 1060 1680 0 1 {name=l292 lab=VDDA}
T {TSPC stage 1: p-latch, D = own output (toggle)} 1000 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1680 0 0 {name=MT12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1650 0 1 {name=l293 lab=tn1_1}
C {lab_pin.sym} 1320 1710 0 1 {name=l294 lab=tx1}
C {lab_pin.sym} 1280 1680 0 0 {name=l295 lab=ck1}
C {lab_pin.sym} 1320 1680 0 1 {name=l296 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1680 0 0 {name=MT13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=l297 lab=tx1}
C {lab_pin.sym} 1580 1710 0 1 {name=l298 lab=VSSA}
C {lab_pin.sym} 1540 1680 0 0 {name=l299 lab=ck2}
C {lab_pin.sym} 1580 1680 0 1 {name=l300 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1680 0 0 {name=MT14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1650 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} 1840 1710 0 1 {name=l302 lab=ty1}
C {lab_pin.sym} 1800 1680 0 0 {name=l303 lab=ck1}
C {lab_pin.sym} 1840 1680 0 1 {name=l304 lab=VDDA}
T {stage 2: precharge while clock low} 1780 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1680 0 0 {name=MT15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1650 0 1 {name=l305 lab=ty1}
C {lab_pin.sym} 2100 1710 0 1 {name=l306 lab=tn2_1}
C {lab_pin.sym} 2060 1680 0 0 {name=l307 lab=tx1}
C {lab_pin.sym} 2100 1680 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1680 0 0 {name=MT16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1650 0 1 {name=l309 lab=tn2_1}
C {lab_pin.sym} 2360 1710 0 1 {name=l310 lab=VSSA}
C {lab_pin.sym} 2320 1680 0 0 {name=l311 lab=ck1}
C {lab_pin.sym} 2360 1680 0 1 {name=l312 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1680 0 0 {name=MT17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1650 0 1 {name=l313 lab=VDDA}
C {lab_pin.sym} 2620 1710 0 1 {name=l314 lab=ck2}
C {lab_pin.sym} 2580 1680 0 0 {name=l315 lab=ty1}
C {lab_pin.sym} 2620 1680 0 1 {name=l316 lab=VDDA}
T {stage 3: output, inverted D at the rising edge} 2560 1730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1680 0 0 {name=MT18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1650 0 1 {name=l317 lab=ck2}
C {lab_pin.sym} 2880 1710 0 1 {name=l318 lab=tn3_1}
C {lab_pin.sym} 2840 1680 0 0 {name=l319 lab=ck1}
C {lab_pin.sym} 2880 1680 0 1 {name=l320 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MT19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l321 lab=tn3_1}
C {lab_pin.sym} 20 1950 0 1 {name=l322 lab=VSSA}
C {lab_pin.sym} -20 1920 0 0 {name=l323 lab=ty1}
C {lab_pin.sym} 20 1920 0 1 {name=l324 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1920 0 0 {name=MT1R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1890 0 1 {name=l325 lab=ck2}
C {lab_pin.sym} 280 1950 0 1 {name=l326 lab=VSSA}
C {lab_pin.sym} 240 1920 0 0 {name=l327 lab=en_n}
C {lab_pin.sym} 280 1920 0 1 {name=l328 lab=VSSA}
T {reset low while en = 0: nothing floats, no toggling} 220 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1920 0 0 {name=MT21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l329 lab=VDDA}
C {lab_pin.sym} 540 1950 0 1 {name=l330 lab=tn1_2}
C {lab_pin.sym} 500 1920 0 0 {name=l331 lab=ck3}
C {lab_pin.sym} 540 1920 0 1 {name=l332 lab=VDDA}
T {TSPC stage 1: p-latch, D = own output (toggle)} 480 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1920 0 0 {name=MT22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1890 0 1 {name=l333 lab=tn1_2}
C {lab_pin.sym} 800 1950 0 1 {name=l334 lab=tx2}
C {lab_pin.sym} 760 1920 0 0 {name=l335 lab=ck2}
C {lab_pin.sym} 800 1920 0 1 {name=l336 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1920 0 0 {name=MT23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l337 lab=tx2}
C {lab_pin.sym} 1060 1950 0 1 {name=l338 lab=VSSA}
C {lab_pin.sym} 1020 1920 0 0 {name=l339 lab=ck3}
C {lab_pin.sym} 1060 1920 0 1 {name=l340 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1920 0 0 {name=MT24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 1 {name=l341 lab=VDDA}
C {lab_pin.sym} 1320 1950 0 1 {name=l342 lab=ty2}
C {lab_pin.sym} 1280 1920 0 0 {name=l343 lab=ck2}
C {lab_pin.sym} 1320 1920 0 1 {name=l344 lab=VDDA}
T {stage 2: precharge while clock low} 1260 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1920 0 0 {name=MT25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1890 0 1 {name=l345 lab=ty2}
C {lab_pin.sym} 1580 1950 0 1 {name=l346 lab=tn2_2}
C {lab_pin.sym} 1540 1920 0 0 {name=l347 lab=tx2}
C {lab_pin.sym} 1580 1920 0 1 {name=l348 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1920 0 0 {name=MT26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1890 0 1 {name=l349 lab=tn2_2}
C {lab_pin.sym} 1840 1950 0 1 {name=l350 lab=VSSA}
C {lab_pin.sym} 1800 1920 0 0 {name=l351 lab=ck2}
C {lab_pin.sym} 1840 1920 0 1 {name=l352 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1920 0 0 {name=MT27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1890 0 1 {name=l353 lab=VDDA}
C {lab_pin.sym} 2100 1950 0 1 {name=l354 lab=ck3}
C {lab_pin.sym} 2060 1920 0 0 {name=l355 lab=ty2}
C {lab_pin.sym} 2100 1920 0 1 {name=l356 lab=VDDA}
T {stage 3: output, inverted D at the rising edge} 2040 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1920 0 0 {name=MT28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1890 0 1 {name=l357 lab=ck3}
C {lab_pin.sym} 2360 1950 0 1 {name=l358 lab=tn3_2}
C {lab_pin.sym} 2320 1920 0 0 {name=l359 lab=ck2}
C {lab_pin.sym} 2360 1920 0 1 {name=l360 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1920 0 0 {name=MT29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1890 0 1 {name=l361 lab=tn3_2}
C {lab_pin.sym} 2620 1950 0 1 {name=l362 lab=VSSA}
C {lab_pin.sym} 2580 1920 0 0 {name=l363 lab=ty2}
C {lab_pin.sym} 2620 1920 0 1 {name=l364 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1920 0 0 {name=MT2R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1890 0 1 {name=l365 lab=ck3}
C {lab_pin.sym} 2880 1950 0 1 {name=l366 lab=VSSA}
C {lab_pin.sym} 2840 1920 0 0 {name=l367 lab=en_n}
C {lab_pin.sym} 2880 1920 0 1 {name=l368 lab=VSSA}
T {reset low while en = 0: nothing floats, no toggling} 2820 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MT31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l369 lab=VDDA}
C {lab_pin.sym} 20 2190 0 1 {name=l370 lab=tn1_3}
C {lab_pin.sym} -20 2160 0 0 {name=l371 lab=ck4}
C {lab_pin.sym} 20 2160 0 1 {name=l372 lab=VDDA}
T {TSPC stage 1: p-latch, D = own output (toggle)} -40 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2160 0 0 {name=MT32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2130 0 1 {name=l373 lab=tn1_3}
C {lab_pin.sym} 280 2190 0 1 {name=l374 lab=tx3}
C {lab_pin.sym} 240 2160 0 0 {name=l375 lab=ck3}
C {lab_pin.sym} 280 2160 0 1 {name=l376 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MT33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l377 lab=tx3}
C {lab_pin.sym} 540 2190 0 1 {name=l378 lab=VSSA}
C {lab_pin.sym} 500 2160 0 0 {name=l379 lab=ck4}
C {lab_pin.sym} 540 2160 0 1 {name=l380 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2160 0 0 {name=MT34 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2130 0 1 {name=l381 lab=VDDA}
C {lab_pin.sym} 800 2190 0 1 {name=l382 lab=ty3}
C {lab_pin.sym} 760 2160 0 0 {name=l383 lab=ck3}
C {lab_pin.sym} 800 2160 0 1 {name=l384 lab=VDDA}
T {stage 2: precharge while clock low} 740 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2160 0 0 {name=MT35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l385 lab=ty3}
C {lab_pin.sym} 1060 2190 0 1 {name=l386 lab=tn2_3}
C {lab_pin.sym} 1020 2160 0 0 {name=l387 lab=tx3}
C {lab_pin.sym} 1060 2160 0 1 {name=l388 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2160 0 0 {name=MT36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 1 {name=l389 lab=tn2_3}
C {lab_pin.sym} 1320 2190 0 1 {name=l390 lab=VSSA}
C {lab_pin.sym} 1280 2160 0 0 {name=l391 lab=ck3}
C {lab_pin.sym} 1320 2160 0 1 {name=l392 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2160 0 0 {name=MT37 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2130 0 1 {name=l393 lab=VDDA}
C {lab_pin.sym} 1580 2190 0 1 {name=l394 lab=ck4}
C {lab_pin.sym} 1540 2160 0 0 {name=l395 lab=ty3}
C {lab_pin.sym} 1580 2160 0 1 {name=l396 lab=VDDA}
T {stage 3: output, inverted D at the rising edge} 1520 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2160 0 0 {name=MT38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2130 0 1 {name=l397 lab=ck4}
C {lab_pin.sym} 1840 2190 0 1 {name=l398 lab=tn3_3}
C {lab_pin.sym} 1800 2160 0 0 {name=l399 lab=ck3}
C {lab_pin.sym} 1840 2160 0 1 {name=l400 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2160 0 0 {name=MT39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2130 0 1 {name=l401 lab=tn3_3}
C {lab_pin.sym} 2100 2190 0 1 {name=l402 lab=VSSA}
C {lab_pin.sym} 2060 2160 0 0 {name=l403 lab=ty3}
C {lab_pin.sym} 2100 2160 0 1 {name=l404 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2160 0 0 {name=MT3R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2130 0 1 {name=l405 lab=ck4}
C {lab_pin.sym} 2360 2190 0 1 {name=l406 lab=VSSA}
C {lab_pin.sym} 2320 2160 0 0 {name=l407 lab=en_n}
C {lab_pin.sym} 2360 2160 0 1 {name=l408 lab=VSSA}
T {reset low while en = 0: nothing floats, no toggling} 2300 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2160 0 0 {name=MT41 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2130 0 1 {name=l409 lab=VDDA}
C {lab_pin.sym} 2620 2190 0 1 {name=l410 lab=tn1_4}
C {lab_pin.sym} 2580 2160 0 0 {name=l411 lab=q4}
C {lab_pin.sym} 2620 2160 0 1 {name=l412 lab=VDDA}
T {TSPC stage 1: p-latch, D = own output (toggle)} 2560 2210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 2160 0 0 {name=MT42 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 2130 0 1 {name=l413 lab=tn1_4}
C {lab_pin.sym} 2880 2190 0 1 {name=l414 lab=tx4}
C {lab_pin.sym} 2840 2160 0 0 {name=l415 lab=ck4}
C {lab_pin.sym} 2880 2160 0 1 {name=l416 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MT43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l417 lab=tx4}
C {lab_pin.sym} 20 2430 0 1 {name=l418 lab=VSSA}
C {lab_pin.sym} -20 2400 0 0 {name=l419 lab=q4}
C {lab_pin.sym} 20 2400 0 1 {name=l420 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MT44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l421 lab=VDDA}
C {lab_pin.sym} 280 2430 0 1 {name=l422 lab=ty4}
C {lab_pin.sym} 240 2400 0 0 {name=l423 lab=ck4}
C {lab_pin.sym} 280 2400 0 1 {name=l424 lab=VDDA}
T {stage 2: precharge while clock low} 220 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MT45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l425 lab=ty4}
C {lab_pin.sym} 540 2430 0 1 {name=l426 lab=tn2_4}
C {lab_pin.sym} 500 2400 0 0 {name=l427 lab=tx4}
C {lab_pin.sym} 540 2400 0 1 {name=l428 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=MT46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l429 lab=tn2_4}
C {lab_pin.sym} 800 2430 0 1 {name=l430 lab=VSSA}
C {lab_pin.sym} 760 2400 0 0 {name=l431 lab=ck4}
C {lab_pin.sym} 800 2400 0 1 {name=l432 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=MT47 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l433 lab=VDDA}
C {lab_pin.sym} 1060 2430 0 1 {name=l434 lab=q4}
C {lab_pin.sym} 1020 2400 0 0 {name=l435 lab=ty4}
C {lab_pin.sym} 1060 2400 0 1 {name=l436 lab=VDDA}
T {stage 3: output, inverted D at the rising edge} 1000 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MT48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l437 lab=q4}
C {lab_pin.sym} 1320 2430 0 1 {name=l438 lab=tn3_4}
C {lab_pin.sym} 1280 2400 0 0 {name=l439 lab=ck4}
C {lab_pin.sym} 1320 2400 0 1 {name=l440 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=MT49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l441 lab=tn3_4}
C {lab_pin.sym} 1580 2430 0 1 {name=l442 lab=VSSA}
C {lab_pin.sym} 1540 2400 0 0 {name=l443 lab=ty4}
C {lab_pin.sym} 1580 2400 0 1 {name=l444 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2400 0 0 {name=MT4R l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 0 1 {name=l445 lab=q4}
C {lab_pin.sym} 1840 2430 0 1 {name=l446 lab=VSSA}
C {lab_pin.sym} 1800 2400 0 0 {name=l447 lab=en_n}
C {lab_pin.sym} 1840 2400 0 1 {name=l448 lab=VSSA}
T {reset low while en = 0: nothing floats, no toggling} 1780 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2400 0 0 {name=IV1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l449 lab=VDDA}
C {lab_pin.sym} 2100 2430 0 1 {name=l450 lab=q4_n}
C {lab_pin.sym} 2060 2400 0 0 {name=l451 lab=q4}
C {lab_pin.sym} 2100 2400 0 1 {name=l452 lab=VDDA}
T {OSC_DIV buffer} 2040 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2400 0 0 {name=IV1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2370 0 1 {name=l453 lab=q4_n}
C {lab_pin.sym} 2360 2430 0 1 {name=l454 lab=VSSA}
C {lab_pin.sym} 2320 2400 0 0 {name=l455 lab=q4}
C {lab_pin.sym} 2360 2400 0 1 {name=l456 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=IV2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 1 {name=l457 lab=VDDA}
C {lab_pin.sym} 2620 2430 0 1 {name=l458 lab=OSC_DIV}
C {lab_pin.sym} 2580 2400 0 0 {name=l459 lab=q4_n}
C {lab_pin.sym} 2620 2400 0 1 {name=l460 lab=VDDA}
T {drives the logic input} 2560 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2400 0 0 {name=IV2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 2370 0 1 {name=l461 lab=OSC_DIV}
C {lab_pin.sym} 2880 2430 0 1 {name=l462 lab=VSSA}
C {lab_pin.sym} 2840 2400 0 0 {name=l463 lab=q4_n}
C {lab_pin.sym} 2880 2400 0 1 {name=l464 lab=VSSA}
