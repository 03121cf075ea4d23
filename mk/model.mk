VERILATOR ?= verilator
MODEL_SOURCES := model/vilbiofront_model.sv

.PHONY: model-lint

# The model must stay readable by Verilator as well as by Icarus, which runs it.
model-lint: $(MODEL_SOURCES)
	$(VERILATOR) --lint-only -Wall -Wno-DECLFILENAME $(MODEL_SOURCES)
