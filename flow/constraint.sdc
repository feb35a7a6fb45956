# gigtick logic constraints
set clk_period 4.0

# clocks
create_clock -name CLK1 -period $clk_period [get_ports CLK1]
set clocks {CLK1}
if {[llength [get_ports -quiet REFCLK]]} {
  create_clock -name REFCLK -period 10.0 [get_ports REFCLK]
  lappend clocks REFCLK
}

# The prescaled oscillator is about 80 MHz at typical; 100 MHz covers its corner spread.
if {[llength [get_ports -quiet OSC_DIV]]} {
  create_clock -name OSC_DIV -period 10.0 [get_ports OSC_DIV]
  lappend clocks OSC_DIV
}

# PD gates CLK1 and REFCLK with a latch and a gate. Without a clock of its own on the gate's
# output, OpenSTA takes the gated clock's late latency through the enable latch. The clocks are
# created only once the tree is built (clock_tree_built, set by flow/sta.tcl), because the tree
# builder crashed on them.
set related(CLK1) {CLK1}
set related(REFCLK) {REFCLK}
set related(OSC_DIV) {OSC_DIV}
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
foreach clock {CLK1 REFCLK} {
  if {!$tree_built || [lsearch $clocks $clock] < 0} continue

  # find the gate through its enable latch: the tree builder clones inverters after it
  set enable [get_pins -quiet -of_objects [get_nets -quiet [string tolower $clock]_enable] \
    -filter "direction == input"]
  if {[llength $enable] != 1} continue
  set cell [get_cells -of_objects $enable]
  set gate [get_pins -of_objects $cell -filter "direction == output"]
  set sense {}
  if {[regexp {nand|nor|inv} [get_property $cell ref_name]]} { set sense -invert }
  create_generated_clock -name ${clock}_GATED -combinational -source [get_ports $clock] \
    -master_clock $clock {*}$sense $gate
  lappend related($clock) ${clock}_GATED
}
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The three clocks are asynchronous and meet only in two-flop synchronisers and handshakes.
set groups {}
foreach clock $clocks { lappend groups -group [get_clocks $related($clock)] }
if {[llength $clocks] > 1} {
  set_clock_groups -asynchronous {*}$groups
}

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Flash code and macro outputs in the CLK1 domain
set io_delay [expr {0.4 * $clk_period}]
set_input_delay -max $io_delay -clock CLK1 [get_ports -quiet {Q[*]}]
set_input_delay -min 0.2 -clock CLK1 [get_ports -quiet {Q[*]}]
set_output_delay -max $io_delay -clock CLK1 [get_ports -quiet {VALID FRAME WORD[*] RAW[*]}]
set_output_delay -min 0.0 -clock CLK1 [get_ports -quiet {VALID FRAME WORD[*] RAW[*]}]

# Controls to the analog core leave on the falling CLK1 edge, so they have half a period,
# less 1 ns for the core's buffers, before the next rising edge.
set analog_outputs [get_ports -quiet {INT_RST CALS CSEL[*] CPATH OSC_EN}]
set_output_delay -max 1.0 -clock CLK1 $analog_outputs
set_output_delay -min 0.0 -clock CLK1 $analog_outputs

# Asynchronous inputs are synchronised on entry: their paths are bounded by one CLK1 period
# and have no hold check.
set async_inputs [get_ports -quiet {RST_N PD CAL_START CAL_REQ SEQ_* DK_REQ DK_IN*}]
if {[llength $async_inputs]} {
  set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
  set_false_path -hold -from $async_inputs
}

# Handshake acknowledges return to the sequencer's own synchronisers.
set async_outputs [get_ports -quiet {CAL_ACK DK_ACK CAL_DONE}]
if {[llength $async_outputs]} {
  set_max_delay $clk_period -ignore_clock_latency -to $async_outputs
  set_false_path -hold -to $async_outputs
}
