MODEL_RUN ?= /tmp/run_model/loop
COSIM_LIBRARY ?= build/cosim/fourclk_cosim.so
MODEL_OSDI := build/osdi/phase.osdi
MODEL_VA := model/phase.va model/dco.va model/ilfd.va model/chain.va model/tdc.va model/levels.vams

.PHONY: osdi sim-model model-unlockable

osdi: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	@mkdir -p build/osdi
	openvaf model/phase.va -o $@

# warm start of the model at its nominal parameters, lock and the locked error printed
sim-model: $(MODEL_OSDI) $(COSIM_LIBRARY)
	$(PYTHON) -m measure.model --nominal --folder $(MODEL_RUN)

# a tank that no code can lock: cal_error must rise and lock must never be claimed
model-unlockable: $(MODEL_OSDI) $(COSIM_LIBRARY)
	$(PYTHON) -m measure.model --nominal --unlockable --folder $(MODEL_RUN)_unlockable
