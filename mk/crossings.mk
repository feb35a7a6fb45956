# Corner crossings of the block benches

CROSS_CORNERS ?= ss_hot ff_cold_lowv ff_hot_lowv tt_passlow tt_passhigh
CROSS_JOBS    ?= 2
PYTHON_CROSS  ?= python3

# block and bench, longest first so that two jobs finish together
CROSS_BENCHES := gt_flash:benches/blocks/flash_dec.sp \
                 gt_bias:benches/bias.sp \
                 gt_pfdcp:benches/blocks/pfdcp_settle.sp \
                 gt_osc:benches/blocks/osc_loop.sp \
                 gt_dline:benches/blocks/dline_direct.sp

cross_block = $(word 1,$(subst :, ,$(1)))
cross_deck  = $(word 2,$(subst :, ,$(1)))
cross_name  = $(basename $(notdir $(call cross_deck,$(1)))).$(2)

CROSS_RUNS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(call cross_name,$(b),$(c))))
CROSS_RCS  := $(CROSS_RUNS:%=build/crossings/%.rc)
CROSS_ROWS := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),\
  $(call cross_block,$(b)),$(call cross_deck,$(b)),$(c),build/crossings/$(call cross_name,$(b),$(c)).rc,build/dev/crossings/$(call cross_name,$(b),$(c))))

.PHONY: crossings crossings-runs
crossings: netlists
	@$(MAKE) --no-print-directory -j$(CROSS_JOBS) crossings-runs
	@echo "crossings: table of $(words $(CROSS_RUNS)) runs"
	@$(PYTHON_CROSS) -m gtmeas.crossings build/crossings/results.txt $(CROSS_ROWS)

crossings-runs: $(CROSS_RCS)

# One gtsim run. Its exit code goes to the .rc file and never stops make, so a run that
# fails still gives its FAIL line in the table.
define cross_rule
build/crossings/$(call cross_name,$(1),$(2)).rc: $(call cross_deck,$(1)) tools/gtsim $(NETS)
	@mkdir -p build/crossings
	@echo "crossings: $(call cross_deck,$(1)) at $(2)"
	@rc=0; tools/gtsim $(2) $(call cross_deck,$(1)) crossings/$(call cross_name,$(1),$(2)) \
	  > build/crossings/$(call cross_name,$(1),$(2)).out 2>&1 || rc=$$$$?; \
	  echo $$$$rc > $$@; echo "crossings: $(call cross_name,$(1),$(2)) done, exit $$$$rc"
endef
$(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),$(eval $(call cross_rule,$(b),$(c)))))
