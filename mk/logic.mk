# Logic (rtl/: gt_conv in the CLK1 domain, gt_cal in the REFCLK and OSC_DIV domains, the top
# gigtick_logic), its Icarus benches and the d_cosim harness of gt_conv.
# Included by the top Makefile. Targets:
#   cosim           build/cosim/gt_conv_cosim.vvp, the top that d_cosim runs (ivlng), and
#                   gt_conv_cosim_hold4.vvp, the same with a 4-cycle wake hold for the tdc runs
#   logic-test      the self-checking Icarus bench tests/test_conv.sv of gt_conv alone
#   logic-bench     tests/test_logic.sv: the whole logic around the core model (about 70 s)
#   logic-reset     tests/test_logic_reset.sv: no output unknown after RST_N
#   rtl             both, as the rtl bench of signoff runs them (benches/rtl.py)
#   cosim-selftest  benches/cosim/cosim_selftest.sp in ngspice (tools/gtsim, tt), then the
#                   frame file checked: 5 words of RAW 240, WORD 343200 with the loaded d_k
IVERILOG   ?= iverilog
IVFLAGS    := -g2012 -Wall
CONV_RTL   := rtl/gt_conv.sv
COSIM_VVP  := build/cosim/gt_conv_cosim.vvp
COSIM_HOLD4 := build/cosim/gt_conv_cosim_hold4.vvp
PYTHON_LOGIC ?= python3

.PHONY: cosim logic-test logic-bench logic-reset rtl cosim-selftest

cosim: $(COSIM_VVP) $(COSIM_HOLD4)

# -s names the root: ivlng connects the d_cosim vectors to the first top module's ports.
$(COSIM_VVP): $(CONV_RTL) benches/cosim/gt_conv_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s gt_conv_cosim -o $@ $^

# The tdc runs start from the operating point, where the bias is already up, so 4 cycles of
# INT_RST are enough: they outlast the register load and let the first CKC edges set the
# flash latches, which the operating point can leave at mid-rail.
$(COSIM_HOLD4): $(CONV_RTL) benches/cosim/gt_conv_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s gt_conv_cosim -Pgt_conv_cosim.WAKE_HOLD=4 -o $@ $^

build/cosim/test_conv.vvp: $(CONV_RTL) tests/test_conv.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s test_conv -o $@ $^

logic-test: build/cosim/test_conv.vvp
	vvp -n $< | tee build/cosim/test_conv.log
	@grep -q '^test_conv failures = 0$$' build/cosim/test_conv.log

cosim-selftest: $(COSIM_VVP)
	tools/gtsim tt benches/cosim/cosim_selftest.sp
	$(PYTHON_LOGIC) -m gtmeas.tdc check build/dev/cosim_selftest.tt/gt_frames.txt \
	  --raw 240 --word 343200 --frames 5 --dk 2400,2450,2500,2550,2600,2650,2700

LOGIC_RTL   := rtl/gt_conv.sv rtl/gt_cal.sv rtl/gigtick_logic.sv
MODEL_PARAMS := tests/cases/model/nominal.params

build/rtl/test_logic.vvp: $(LOGIC_RTL) model/gt_model.sv tests/test_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s test_logic -o $@ $^

build/rtl/test_logic_reset.vvp: $(LOGIC_RTL) tests/test_logic_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s test_logic_reset -o $@ $^

logic-bench: build/rtl/test_logic.vvp
	vvp -n $< +gt_params=$(MODEL_PARAMS) | tee build/rtl/test_logic.log
	@grep -q '^failures = 0$$' build/rtl/test_logic.log

logic-reset: build/rtl/test_logic_reset.vvp
	vvp -n $< | tee build/rtl/test_logic_reset.log
	@grep -q '^unknown_outputs = 0$$' build/rtl/test_logic_reset.log

rtl:
	$(PYTHON_LOGIC) benches/rtl.py
