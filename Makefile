# gigtick build. `make` netlists every xschem leaf cell from source into build/sch.
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETS     := $(CELLS:%=build/sch/%.spice)
# xschem wants a user folder; HOME may be empty in CI.
XHOME    ?= $(or $(HOME),/tmp)

.PHONY: all netlists clean
all: netlists cosim layout
netlists: $(NETS)

# the CLK1-domain logic and its d_cosim top (targets cosim, logic-test, cosim-selftest)
include mk/logic.mk

# each block's shortest bench at the corner crossings (target crossings, outside CI)
include mk/crossings.mk

build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# ---- drawn blocks: Magic in batch writes the GDS, the .mag views and the extracted netlist
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := gt_osc gt_dline
PYTHON  := $(or $(PYTHON_EXE),python3)
.PHONY: layout layout-png
layout: $(DRAWN:%=build/layout/%.gds)

# Magic leaves EXTBlock off the rppd resistors: layout/extblock.py adds it to the GDS
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py build/sch/%.spice
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	GT_NETLIST=$(CURDIR)/build/sch/$*.spice GT_OUT=$(CURDIR)/build/layout/$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@grep -q 'magic drc' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@grep 'layout:\|magic drc' build/layout/$*.log
	$(PYTHON) layout/extblock.py build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds build/layout/$*/$*.spice build/layout/

# the layout plots in doc/ (KLayout in batch)
layout-png: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png; done

# ---- set-up, tests and sign-off (the README's two commands: make signoff, make test)
VENV := build/venv
$(VENV)/.ok:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest==9.2.0
	touch $@

.PHONY: test signoff
test: $(VENV)/.ok
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# ---- datasheet plots from a sign-off run (PLOT_RUN, PLOT_LABEL name it), outside CI
PLOT_RUN   ?= build/signoff/gigtick/spec
PLOT_LABEL ?= signoff run of this tree
.PHONY: plots
$(VENV)/.plots: $(VENV)/.ok
	$(VENV)/bin/pip install -q matplotlib==3.10.3
	touch $@

plots: $(VENV)/.plots
	$(VENV)/bin/python tools/plots.py $(PLOT_RUN) doc "$(PLOT_LABEL)"

# ---- the INL plot from a model bench run folder (INL_RUN, INL_LABEL name it), outside CI
INL_RUN   ?= build/signoff/gigtick.sim.model/spec/model/tt
INL_LABEL ?= model bench run of this tree, tt
.PHONY: inl-plot
inl-plot: $(VENV)/.plots
	$(VENV)/bin/python tools/plots.py --inl $(INL_RUN) doc/inl.png "$(INL_LABEL)"

# ---- the model bench, outside CI: each sample costs about 36 CPU-minutes (doc/runs.md)
MODEL_CORNER  ?= tt
MODEL_SAMPLES ?= 0
.PHONY: model-run
model-run: all
	signoff sim sweeps/gigtick_model.toml model --corner $(MODEL_CORNER) --samples $(MODEL_SAMPLES)

# ---- the noise estimate of the clocked loop at tt on the schematics, outside CI (doc/runs.md)
NOISE_PARAMS ?= tests/cases/model/tt_b7afc71.params
NOISE_DECKS  := pump flash dline
.PHONY: noise
noise: netlists
	for deck in $(NOISE_DECKS); do tools/gtsim tt benches/blocks/noise_$$deck.sp || exit 1; done
	tools/gtsim tt benches/blocks/pfdcp_timing.sp
	python3 -m gtmeas.noise build/dev/noise_pump.tt build/dev/noise_flash.tt build/dev/noise_dline.tt \
	  build/dev/pfdcp_timing.tt $(NOISE_PARAMS)

# ---- the model with a fixed parameter file against a tdc run's frames at -150, 0 and +150 ps,
# outside CI (the tdc bench compares the model from its own block runs)
AGREE_TDC    ?= build/signoff/gigtick/spec/tdc/tt
AGREE_PARAMS ?= tests/cases/model/tt_b7afc71.params
.PHONY: agree-run
agree-run:
	python3 -m gtmeas.agree $(AGREE_TDC) $(AGREE_PARAMS) build/agree
