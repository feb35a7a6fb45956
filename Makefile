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
.PHONY: layout layout-png
layout: build/layout/gt_osc.gds

build/layout/gt_osc.gds: layout/gt_osc.tcl build/sch/gt_osc.spice
	@rm -rf build/layout/gt_osc && mkdir -p build/layout/gt_osc
	GT_NETLIST=$(CURDIR)/build/sch/gt_osc.spice GT_OUT=$(CURDIR)/build/layout/gt_osc \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/gt_osc.tcl > build/layout/gt_osc.log 2>&1 \
	  || { tail -20 build/layout/gt_osc.log; exit 1; }
	@grep 'magic drc' build/layout/gt_osc.log
	cp build/layout/gt_osc/gt_osc.gds build/layout/gt_osc/gt_osc.spice build/layout/

# the layout plot in doc/ (KLayout in batch)
layout-png: build/layout/gt_osc.gds
	$(or $(PYTHON_EXE),python3) layout/plot.py build/layout/gt_osc.gds doc/gt_osc_layout.png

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
