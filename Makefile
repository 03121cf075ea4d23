PYTHON ?= /usr/bin/python3
CONFIG := signoff/vilbiofront.toml
BENCHES := ac noise stab tran power startup testmode model logic flow

.PHONY: all netlists rtl bench review test unit clean

all: netlists rtl bench

include mk/xschem.mk
include mk/rtl.mk
include mk/layout.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/plots.mk

netlists: xschem-netlists

# BENCHES AT TYPICAL
# Every bench runs and prints its figures even when an earlier one misses a row.
bench: netlists rtl
	@status=0; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; exit $$status

# DESIGN REVIEW RUNS
# Printed for the design review table, judged by no row.
review: netlists rtl
	@mkdir -p build/review
	sh benches/review/gate_offset.sh tt
	for corner in slow tt fast; do sh benches/review/settle_switch.sh $$corner || exit 1; done
	signoff sim $(CONFIG) kick --corner tt

# SIGN-OFF
test: netlists rtl layout unit
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; \
	done
	@echo "signoff/pending:"; cat signoff/pending

unit: model-lint
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

clean:
	rm -rf build
