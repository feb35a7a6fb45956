* gt_conv_cosim: the conversion logic (rtl/gt_conv.sv under benches/cosim/gt_conv_cosim.sv)
* co-simulated by d_cosim and Icarus, with its bridges. The deck that includes this file
* defines the d_cosim model gt_conv_logic, with the path of the .vvp relative to the run
* folder and the plusargs of the run, e.g. for a run in build/dev/NAME:
*   .model gt_conv_logic d_cosim simulation="ivlng" delay=1p
*   + sim_args=["../../cosim/gt_conv_cosim.vvp" "+dk1:2464" ... "+dk7:2464"]
* Inputs: CLK1, PD, Q1..Q7 (threshold VDDA/2 = {vdd}/2, 1 ps bridge delay).
* Outputs: INT_RST, CALS, CSEL1..CSEL7, CPATH, OSC_EN, driven 0 to {vdd} with 80 ps edges
* through 200 ohm, as the benches drive every other control of the core.
* INT_RST comes out of the logic inverted and gt_dac_inv turns it back, so that it is high at
* the operating point (d_cosim outputs start at logic 0), as in the logic's reset state.
* One d_cosim instance of Icarus per ngspice process, and one transient: a second instance or
* a second tran stops ngspice ("This VVP simulation has already run and can not be reused").

.model gt_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model gt_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.model gt_dac_inv dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=80p t_fall=80p

.subckt gt_conv_cosim CLK1 PD Q1 Q2 Q3 Q4 Q5 Q6 Q7 INT_RST CALS CSEL1 CSEL2 CSEL3 CSEL4 CSEL5
+ CSEL6 CSEL7 CPATH OSC_EN
* d_cosim vectors in the order of the module's ports, most significant bit of a bus first.
Ain [CLK1 PD Q7 Q6 Q5 Q4 Q3 Q2 Q1] [dclk dpd dq7 dq6 dq5 dq4 dq3 dq2 dq1] gt_adc
Alogic [dclk dpd dq7 dq6 dq5 dq4 dq3 dq2 dq1]
+ [drstn dcals dcs7 dcs6 dcs5 dcs4 dcs3 dcs2 dcs1 dcpath doscen] gt_conv_logic
Arst [drstn] [int_rst_s] gt_dac_inv
Aout [dcals dcs7 dcs6 dcs5 dcs4 dcs3 dcs2 dcs1 dcpath doscen]
+ [cals_s csel7_s csel6_s csel5_s csel4_s csel3_s csel2_s csel1_s cpath_s osc_en_s] gt_dac
* output drivers
Rrst int_rst_s INT_RST 200
Rcals cals_s CALS 200
Rcsel1 csel1_s CSEL1 200
Rcsel2 csel2_s CSEL2 200
Rcsel3 csel3_s CSEL3 200
Rcsel4 csel4_s CSEL4 200
Rcsel5 csel5_s CSEL5 200
Rcsel6 csel6_s CSEL6 200
Rcsel7 csel7_s CSEL7 200
Rcpath cpath_s CPATH 200
Roscen osc_en_s OSC_EN 200
.ends gt_conv_cosim
