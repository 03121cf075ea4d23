MAGIC ?= magic
PYTHON_EXE ?= python3

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/cap_*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: layout layout-png
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
layout-png: $(LAYOUT_CELLS:%=doc/%.png)

# LAYOUTS
# Magic writes the cell, its unit capacitor and the GDS into build/layout. It
# exits 0 after a script error, so success is judged by a fresh GDS. The old cell
# goes first, because the script's load would otherwise draw over it.
build/layout/%.gds: layout/%.tcl layout/mim_array.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/$*.mag
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	@grep '^$*:' $(@D)/$*.log

# PLOTS
doc/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ $(LAYER_PROPERTIES)
