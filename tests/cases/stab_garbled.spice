 point is the gate of XMSENSE, a kit NMOS used only as a voltage sense (no gate current).
.subckt stab_twopole VSSA
XMSENSE VSSA N_FB VSSA VSSA sg13_lv_nmos w=1u l=1u ng=1 m=1
G1 VSSA N1 N_FB VSSA 1e-