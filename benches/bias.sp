* test
xi a vdd 0 y gt_test
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
.tran 1p 10n
.control
run
meas tran tpd trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
let start_ns = tpd*1e9
echo "start_ns = $&start_ns"
.endc
.end
