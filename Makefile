# gigtick build. `make` netlists every xschem leaf cell from source into build/sch.
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETS     := $(CELLS:%=build/sch/%.spice)
# xschem wants a user folder; HOME may be empty in CI.
XHOME    ?= $(or $(HOME),/tmp)

.PHONY: all netlists clean
all: netlists
netlists: $(NETS)

build/sch/%.spice: cells/%.sch
	@mkdir -p build/sch $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
