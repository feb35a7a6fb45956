* benches/bias.sp at ss_hot: ss, 1.08 V, 85 C
.temp 85
.param vdd=1.08 vddd=1.08
