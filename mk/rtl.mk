CTRL_SOURCES := rtl/ctrl.sv

.PHONY: rtl rtl-synth

rtl: build/rtl/ctrl.vvp

rtl-synth: build/rtl/ctrl_synth.json

build/rtl/ctrl.vvp: $(CTRL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s ctrl -o $@ $(CTRL_SOURCES)

build/rtl/ctrl_synth.json: $(CTRL_SOURCES)
	@mkdir -p $(dir $@)
	yosys -q -l build/rtl/ctrl_synth.log -p 'read_slang $(CTRL_SOURCES); synth -top ctrl; write_json $@'
