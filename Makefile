PYTHON ?= python3
SIGNOFF_CONFIG := signoff/fourclk.toml

.PHONY: all setup sim step ilfd-cut test pytest signoff pending clean

all: cosim osdi

include rtl/logic.mk
include model/model.mk
-include bench/crossings.mk

# python packages of requirements.txt, installed where they are missing
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

LOOP_TT := build/signoff/fourclk.sim.loop/spec/loop/tt
SIM_DIR := build/sim
# preset codes for the whole loop as "COARSE FINE ILFD"; empty takes them from the model fitted at tt
SIM_CODES :=

# typical closed loop: the loop bench, then the whole transistor loop for 120 cycles from a 60 ps error.
# The whole loop runs on copies of the loop bench's header and cells, so that a later signoff run
# cannot empty them under it, and it runs even when the loop bench fails.
sim: setup all
	status=0; signoff sim $(SIGNOFF_CONFIG) loop --corner tt || status=1; \
	mkdir -p $(SIM_DIR) && cp $(LOOP_TT)/header.spice $(LOOP_TT)/cells.spice $(SIM_DIR)/ || exit 1; \
	$(PYTHON) -u -m measure.loop --whole $(SIM_DIR) $(SIM_DIR)/header.spice $(SIM_DIR)/cells.spice tt $(SIM_CODES) \
		> $(SIM_DIR)/whole.log 2>&1 || status=1; \
	grep -E '^(whole_|loop bench failed)' $(SIM_DIR)/whole.log; \
	cp $(SIM_DIR)/lock_transient.png build/lock_transient.png && echo "lock transient: build/lock_transient.png"; \
	exit $$status

# frequency-step bench (agree_frequency), about 36 CPU minutes a corner, outside the sign-off configuration
STEP_CORNER := tt
step: setup all
	signoff sim signoff/step.toml step --corner $(STEP_CORNER)

# the ilfd bench with the feedback amplifier's input cut, at one corner (CORNER=tt, slow, fast or a crossing),
# outside CI, under build/ilfd_cut
CORNER ?= tt
ilfd-cut: setup
	$(PYTHON) -m measure.crossings --folder build/ilfd_cut --corner $(CORNER) --bench ilfd --arguments "--feedback off"

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# pending rows are printed whatever the verdict
test: setup all logic-test cosim-smoke pytest
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
