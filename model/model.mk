MODEL_RUN ?= /tmp/run_model/loop
COSIM_LIBRARY ?= build/cosim/fourclk_cosim.so
MODEL_OSDI := build/osdi/dco.osdi build/osdi/ilfd.osdi

.PHONY: osdi sim-model

osdi: $(MODEL_OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# the deck finds its compiled models and the logic by name in the run folder
sim-model: $(MODEL_OSDI) $(COSIM_LIBRARY)
	@mkdir -p $(MODEL_RUN)
	ln -sf $(abspath build/osdi/dco.osdi) $(MODEL_RUN)/dco.osdi
	ln -sf $(abspath build/osdi/ilfd.osdi) $(MODEL_RUN)/ilfd.osdi
	ln -sf $(abspath $(COSIM_LIBRARY)) $(MODEL_RUN)/fourclk_cosim.so
	cd $(MODEL_RUN) && ngspice -b $(abspath model/loop_behavioural.cir) > loop.log 2>&1 \
		|| { tail -20 $(MODEL_RUN)/loop.log; exit 1; }
	@grep -E "^(Total analysis time|Total elapsed time)" $(MODEL_RUN)/loop.log || true
	python3 -m measure.model $(MODEL_RUN)/loop.vcd $(MODEL_RUN)/phase_error.txt
