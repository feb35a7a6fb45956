* Known-answer loop for gtmeas/stab.py: T(s) = A0 / ((1 + s/p1)(1 + s/p2)), negative feedback.
* A0 = gm R1 = 1e-3 * 100k = 100; p1 = 1/(2 pi R1 C1) = 1 MHz; p2 = 1/(2 pi R2 C2) = 100 MHz.
* The loop is broken at the control input of G1 (the amplifier input); XMSENSE, a kit NMOS on the
* loop node, is there for the text tests of cutting a MOS gate.
.subckt stab_twopole VSSA
XMSENSE VSSA N_FB VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 m=1
G1 VSSA N1 N_FB VSSA 1e-3
R1 N1 VSSA 100k
C1 N1 VSSA 1.59155e-12
E2 N2A VSSA N1 VSSA 1
R2 N2A N2 1k
C2 N2 VSSA 1.59155e-12
E3 N_FB VSSA N2 VSSA -1
.ends stab_twopole
