PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
PYTHON ?= python3

XSCHEM_CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
XSCHEM_SYMBOLS := $(wildcard xschem/symbols/*.sym)

.PHONY: xschem-netlists
xschem-netlists: $(XSCHEM_CELLS:%=build/xschem/%.spice)

# NETLISTS
# xschem exits 1 without a netlist when it cannot create $(HOME)/.xschem, so the
# folder is made first. Undo is kept in memory, so parallel runs make no undo
# folders or gzip calls.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(XSCHEM_SYMBOLS)
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@ $@.tmp
	PDK_ROOT=$(PDK_ROOT) $(XSCHEM) --rcfile $(abspath xschem/xschemrc) -n -s -q -x -r \
	  --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F).tmp $(abspath $<) \
	  >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@mv $@.tmp $@
