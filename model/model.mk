MODEL_RUN ?= build/model_run
COSIM_LIBRARY ?= build/cosim/fourclk_cosim.so
MODEL_OSDI := build/osdi/phase.osdi
MODEL_VA := model/phase.va model/dco.va model/ilfd.va model/chain.va model/tdc.va model/levels.vams

.PHONY: osdi sim-model model-unlockable model-narrow

osdi: $(MODEL_OSDI)
	@echo "osdi: PASS, $(MODEL_OSDI) built"

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p build/osdi
	@openvaf model/phase.va -o $@ || { echo "osdi: FAIL, openvaf did not compile model/phase.va"; exit 1; }

# cold start of the model at its nominal parameters with the product RTL, to the lock flag
sim-model: need-ngspice $(MODEL_OSDI) $(COSIM_LIBRARY)
	@$(PYTHON) -m measure.model --nominal --folder $(MODEL_RUN)/cold --plot $(MODEL_RUN)/cold_start.png; \
	$(call verdict,$(comma) plot $(MODEL_RUN)/cold_start.png)

# a tank that no code can lock: cal_error must rise and lock must never be claimed
model-unlockable: need-ngspice $(MODEL_OSDI) $(COSIM_LIBRARY)
	@$(PYTHON) -m measure.model --nominal --unlockable --folder $(MODEL_RUN)/unlockable; $(call verdict)

# every tank code's lock range cut to miss one window edge: lock with ilfd_narrow set and cal_error clear
model-narrow: need-ngspice $(MODEL_OSDI) $(COSIM_LIBRARY)
	@$(PYTHON) -m measure.model --nominal --narrow --folder $(MODEL_RUN)/narrow; $(call verdict)
