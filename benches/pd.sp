* gigtick pd bench: the whole analog core in power-down with every clock running
.include spice/gt_core.spice
* No operating point (it fails at slow_cold for the whole core): the run starts from zero
* (uic) with VDDA ramped up in 2 ns, PD high throughout.
vdda vdda 0 pwl(0 0 2n {vdd})
vpd pds 0 {vdd}
rpd pds pd 200
vc1 c1s 0 pulse(0 {vdd} 1n 80p 80p 1.92n 4n)
rc1 c1s clk1 200
vc2 c2s 0 pulse(0 {vdd} 1.1n 80p 80p 1.92n 4n)
rc2 c2s clk2 200
vrst rsts 0 {vdd}
rrst rsts int_rst 200
vlo los 0 0
rlo los lo 200
xcore vdda 0 pd clk1 clk2 lo lo lo lo lo lo lo lo lo lo int_rst q1 q2 q3 q4 q5 q6 q7 oscdiv vint vref gt_core
* the logic's input pins on Q and OSC_DIV: a standard-cell flop input each
xcq1 q1 0 cparasitic c=2f
xcq2 q2 0 cparasitic c=2f
xcq3 q3 0 cparasitic c=2f
xcq4 q4 0 cparasitic c=2f
xcq5 q5 0 cparasitic c=2f
xcq6 q6 0 cparasitic c=2f
xcq7 q7 0 cparasitic c=2f
xcod oscdiv 0 cparasitic c=2f
.option method=gear reltol=1e-4
* A 50 ps step cap read 843 nA against 839 nA with 20 ps at fast_hot, for half the CPU.
.tran 50p 300n uic
.save i(vdda)
.control
run
meas tran iavg avg i(vdda) from=200n to=300n
let idd_na = -iavg*1e9
echo "idd_na = $&idd_na"
.endc
.end
