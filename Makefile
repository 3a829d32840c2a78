PYTHON ?= python3
SIGNOFF_CONFIG := signoff/fourclk.toml

.PHONY: all sim test pytest signoff pending clean

all: cosim osdi

include rtl/logic.mk
include model/model.mk

LOOP_TT := build/signoff/fourclk.sim.loop/spec/loop/tt

# typical closed loop: the loop bench, then the whole transistor loop for 120 cycles
sim: all
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt
	$(PYTHON) -m measure.loop --whole $(LOOP_TT)
	cp $(LOOP_TT)/whole/lock_transient.png build/lock_transient.png
	@echo "lock transient: build/lock_transient.png"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# pending rows are printed whatever the verdict
test: all logic-test cosim-smoke pytest
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
