MAGIC ?= magic
PYTHON_EXE ?= python3

LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/cap_*.tcl))
LAYOUT_CELLS += cmfb
LAYOUT_CELLS += ota
LAYOUT_CELLS += pseudo_res
LAYOUT_CELLS += booster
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

# TRANSISTOR CELLS
# Rows of generated devices, one rule a cell. An old .mag would be read back and
# drawn over, so it is removed first.
define magic_cell
@mkdir -p $(@D)
@rm -f $@ $(@D)/$(1).mag
cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$(1).log 2>&1
@test -s $@ || { cat $(@D)/$(1).log; exit 1; }
@grep '^$(1):' $(@D)/$(1).log
endef

# Actives, poly, Metal1 to Metal5, MIM and TopMetal1.
DEVICE_LAYERS := 1/0,5/0,8/0,10/0,30/0,50/0,67/0,36/0,126/0

TRANSISTOR_CELLS := cmfb ota pseudo_res booster

$(TRANSISTOR_CELLS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/mos_row.tcl layout/mim_array.tcl
	$(call magic_cell,$*)

# The MIM hatch of the booster's 200 filter units would take its plot past 200 kB,
# so it is drawn up to Metal5.
PLOT_LAYERS = $(DEVICE_LAYERS)
doc/booster.png: PLOT_LAYERS = 1/0,5/0,8/0,10/0,30/0,50/0,67/0,31/0,32/0
$(TRANSISTOR_CELLS:%=doc/%.png): doc/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ $(LAYER_PROPERTIES) $(PLOT_LAYERS)

# PLOTS
doc/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ $(LAYER_PROPERTIES)
