* benches/bias.sp at tt_passlow: tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2 vddd=1.2
