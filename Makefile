PYTHON ?= python3
SIGNOFF_CONFIG := signoff/fourclk.toml
# every configuration that CI signs off
SIGNOFF_CONFIGS := signoff/fourclk.toml signoff/ilfd_core.toml
CORNER ?= tt

# Every ngspice started from here reads signoff's start-up lines from this folder. signoff sim and signoff run
# name their own file for the benches they start.
export SPICE_USERINIT_DIR := $(CURDIR)/ngspice

.PHONY: all setup need-ngspice need-pdk sim-codes sim-no-codes sim sim-whole step ilfd-cut ilfd-dco test pytest \
	signoff pending clean

comma := ,
# the target that was asked for, which the verdict of a failed prerequisite names
GOAL := $(or $(firstword $(MAKECMDGOALS)),all)

# last line of a recipe: the target's verdict, with the recipe's own exit status kept
verdict = status=$$?; if [ $$status -eq 0 ]; then echo "$@: PASS$(1)"; else echo "$@: FAIL$(2) (exit $$status)"; fi; \
	exit $$status

all: cosim osdi schematics layout
	@echo "all: PASS, $(COSIM_LIBRARY), $(MODEL_OSDI), the leaf netlists and $(LAYOUT_GDS) built"

include rtl/logic.mk
include model/model.mk
-include bench/crossings.mk
include xschem/xschem.mk
include layout/layout.mk

# python packages of requirements.txt, installed where they are missing
setup:
	@$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt; \
	$(call verdict,$(comma) Python packages of requirements.txt installed)

need-ngspice:
	@command -v ngspice > /dev/null || { echo "$(GOAL): FAIL, ngspice not found on PATH"; exit 1; }

need-pdk:
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" \
		|| { echo "$(GOAL): FAIL, PDK_ROOT is not set or has no sky130A"; exit 1; }

LOOP_TT := build/signoff/fourclk.sim.loop/spec/loop/tt
SIM_DIR := build/sim
# preset codes for the whole loop as "COARSE FINE ILFD", from the command line or the environment; empty takes
# them from the model fitted at tt. Recipes read them from the shell, so the value is never parsed as a command.
SIM_CODES ?=
export SIM_CODES

# refused before anything runs: three integers within the coarse, fine (0 to 64) and ilfd (0 to 7) banks
sim-codes:
	@refused=$$($(PYTHON) -m measure.checks --codes "$$SIM_CODES" 2>&1) \
		|| { echo "$(GOAL): FAIL, SIM_CODES=\"$$SIM_CODES\" refused: $$refused"; exit 1; }

# the loop bench under signoff takes its preset codes from its own model fit, so codes given to make sim are refused
NO_CODES := the loop bench of make sim takes its codes from its own model fit, and make sim-whole runs on given codes
sim-no-codes:
	@test -z "$$(echo $$SIM_CODES)" || { echo "$(GOAL): FAIL, SIM_CODES=\"$$SIM_CODES\" refused: $(NO_CODES)"; exit 1; }

# typical closed loop within 30 minutes: the loop bench at tt (model fit, ten transistor cycles, settling run,
# phase-step agreement) and the cold start of the model fitted there, with their plots under build/sim.
# The bench's stage lines are followed in its log, because signoff sim prints only at the end.
sim: sim-no-codes need-ngspice need-pdk setup all
	@mkdir -p $(SIM_DIR); \
	echo "sim: loop bench at tt (signoff sim, about 16 CPU minutes)"; \
	rm -f $(LOOP_TT)/command.log; \
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt > $(SIM_DIR)/loop.log 2>&1 & bench=$$!; \
	tail -n +1 -F --pid=$$bench $(LOOP_TT)/command.log 2> /dev/null | grep --line-buffered 'CPU s so far'; \
	wait $$bench; loop=$$?; \
	grep -E '^(loop|row) ' $(SIM_DIR)/loop.log || tail -5 $(SIM_DIR)/loop.log; \
	locked=$$(grep -Eo '\blocked=[0-9]+' $(SIM_DIR)/loop.log | head -1 | cut -d= -f2); \
	for plot in settle.png lock_transient.png; do \
		test -f $(LOOP_TT)/$$plot && cp $(LOOP_TT)/$$plot $(SIM_DIR)/loop_$$plot; done; \
	echo "sim: cold start of the model fitted at tt"; \
	test -f $(LOOP_TT)/model_fit.param || { echo "sim: FAIL, the loop bench wrote no model fit"; exit 1; }; \
	$(PYTHON) -m measure.model --nominal --params $(LOOP_TT)/model_fit.param --folder $(SIM_DIR)/cold \
		--plot $(SIM_DIR)/cold_start.png > $(SIM_DIR)/cold.log; cold=$$?; \
	grep -E '^cold start' $(SIM_DIR)/cold.log; \
	echo "sim: plots $(SIM_DIR)/loop_settle.png $(SIM_DIR)/loop_lock_transient.png $(SIM_DIR)/cold_start.png"; \
	if [ $$loop -eq 0 ] && [ "$$locked" = 1 ] && [ $$cold -eq 0 ]; then \
		echo "sim: PASS, loop bench locked at tt and the model's cold start locked"; \
	else \
		echo "sim: FAIL, loop bench exit $$loop with locked=$${locked:-none}, model cold start exit $$cold"; exit 1; fi

# the whole transistor loop at tt for 120 cycles from a 60 ps error, about 45 CPU minutes. It runs on copies
# of the loop bench's header and cells, so that a later signoff run cannot empty them under it, and the
# loop bench runs first where they are missing.
sim-whole: sim-codes need-ngspice need-pdk setup all
	@mkdir -p $(SIM_DIR)/whole; \
	if [ ! -f $(LOOP_TT)/header.spice ] || [ ! -f $(LOOP_TT)/cells.spice ]; then \
		echo "sim-whole: loop bench at tt for its header and cells (signoff sim, about 16 CPU minutes)"; \
		signoff sim $(SIGNOFF_CONFIG) loop --corner tt > $(SIM_DIR)/whole/loop.log 2>&1; fi; \
	cp $(LOOP_TT)/header.spice $(LOOP_TT)/cells.spice $(SIM_DIR)/whole/ \
		|| { echo "sim-whole: FAIL, no header and cells from the loop bench"; exit 1; }; \
	echo "sim-whole: whole transistor loop at tt, 120 cycles (about 45 CPU minutes)"; \
	$(PYTHON) -u -m measure.loop --whole $(SIM_DIR)/whole $(SIM_DIR)/whole/header.spice \
		$(SIM_DIR)/whole/cells.spice tt $$SIM_CODES > $(SIM_DIR)/whole/whole.log; status=$$?; \
	grep -E '^(whole_|whole loop)' $(SIM_DIR)/whole/whole.log; \
	test -f $(SIM_DIR)/whole/lock_transient.png && cp $(SIM_DIR)/whole/lock_transient.png build/lock_transient.png; \
	(exit $$status); $(call verdict,$(comma) whole loop locked,$(comma) whole loop not locked or not run)

# frequency-step bench (agree_frequency), one corner of the sign-off configuration
step: need-ngspice need-pdk setup all
	@signoff sim $(SIGNOFF_CONFIG) step --corner $(CORNER); $(call verdict,$(comma) step bench at $(CORNER))

# the ilfd bench on the extracted core at each of CORNER, calibrated with the feedback path working and then
# on that code with the amplifier's input cut, under build/ilfd_cut; JOBS ngspice processes at once
JOBS ?= 2
ilfd-cut: need-ngspice need-pdk setup
	@$(PYTHON) -m measure.ilfd_cut --check --corners "$(CORNER)" || exit 1; \
	$(MAKE) --no-print-directory schematics layout || { echo "ilfd-cut: FAIL, no netlists or layout"; exit 1; }; \
	signoff extract signoff/ilfd_core.toml ilfd_core \
		|| { echo "ilfd-cut: FAIL, signoff extract did not write build/extracted/ilfd_core.spice"; exit 1; }; \
	$(PYTHON) -m measure.ilfd_cut --corners "$(CORNER)" --jobs "$(JOBS)"

# the transistor dco driving the extracted core on the calibrated tank code (ILFD_CODE, else the one that
# make ilfd-cut chose at CORNER), just beyond each edge of the window and at its centre, under build/ilfd_dco
ILFD_CODE ?=
export ILFD_CODE
ilfd-dco: need-ngspice need-pdk setup
	@$(PYTHON) -m measure.dco_ilfd --check --corner "$(CORNER)" --code "$$ILFD_CODE" || exit 1; \
	$(MAKE) --no-print-directory schematics layout || { echo "ilfd-dco: FAIL, no netlists or layout"; exit 1; }; \
	signoff extract signoff/ilfd_core.toml ilfd_core \
		|| { echo "ilfd-dco: FAIL, signoff extract did not write build/extracted/ilfd_core.spice"; exit 1; }; \
	$(PYTHON) -m measure.dco_ilfd --corner "$(CORNER)" --code "$$ILFD_CODE"

pytest: setup
	@$(PYTHON) -m pytest -q tests; $(call verdict)

signoff: need-ngspice need-pdk all
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	(exit $$status); $(call verdict)

pending:
	@echo "signoff/pending:"; cat signoff/pending && open=$$(grep -c '^[^#[:space:]]' signoff/pending); \
	$(call verdict,$(comma) $$open rows open)

# pending rows are printed whatever the verdict
test: need-ngspice need-pdk setup all logic-test cosim-smoke pytest
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; (exit $$status); $(call verdict)

clean:
	@rm -rf build; $(call verdict,$(comma) build removed)
