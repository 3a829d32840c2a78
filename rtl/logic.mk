LOGIC_RTL := rtl/fourclk_cosim.sv rtl/fourclk_logic.sv rtl/fourclk_reset_sync.sv \
	rtl/fourclk_gray_counter.sv rtl/fourclk_monitor.sv rtl/fourclk_slip_detect.sv \
	rtl/fourclk_registers.sv rtl/fourclk_sequencer.sv rtl/fourclk_tdc_decode.sv \
	rtl/fourclk_loop_filter.sv \
	rtl/fourclk_thermometer.sv rtl/fourclk_lock_detect.sv
LOGIC_BUILD := build/logic
COSIM_BUILD := build/cosim
COSIM_LIBRARY := $(COSIM_BUILD)/fourclk_cosim.so

# port order that the d_cosim vectors rely on
COSIM_INPUTS := VL_DATA(,din_2,19,0) VL_DATA(,din_1,19,0) VL_DATA(,din_0,19,0)
COSIM_OUTPUTS := VL_DATA(,dout_3,18,0) VL_DATA(,dout_2,18,0) \
	VL_DATA(,dout_1,18,0) VL_DATA(,dout_0,18,0)

.PHONY: cosim cosim-smoke logic-test logic-bench logic-reset logic-synth

cosim: $(COSIM_LIBRARY)
	@echo "cosim: PASS, $(COSIM_LIBRARY) built"

# vlnggen names its output after the first .v argument and writes a bare
# ".so" for these .sv files, which is renamed. It exits 0 even when Verilator
# or the compiler fails, so the library and the port order are checked here.
$(COSIM_LIBRARY): $(LOGIC_RTL) rtl/logic.mk | need-ngspice
	rm -rf $(COSIM_BUILD)
	mkdir -p $(COSIM_BUILD)
	cd $(COSIM_BUILD) && ngspice vlnggen -- --top-module fourclk_cosim \
		$(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 < /dev/null
	@test -f $(COSIM_BUILD)/.so \
		|| { cat $(COSIM_BUILD)/vlnggen.log; echo "cosim: FAIL, vlnggen built no library"; exit 1; }
	@test "$$(grep -h VL_DATA $(COSIM_BUILD)/_obj_dir/inputs.h | tr '\n' ' ')" = "$(COSIM_INPUTS) " \
		&& test "$$(grep -h VL_DATA $(COSIM_BUILD)/_obj_dir/outputs.h | tr '\n' ' ')" = "$(COSIM_OUTPUTS) " \
		|| { echo "cosim: FAIL, the port order differs from the d_cosim vectors"; exit 1; }
	mv $(COSIM_BUILD)/.so $@

cosim-smoke: $(COSIM_LIBRARY)
	@ngspice -b tb/cosim_smoke.cir > $(COSIM_BUILD)/cosim_smoke.log 2>&1; \
	grep -E '^(smoke|fine_[a-z]+ = )' $(COSIM_BUILD)/cosim_smoke.log; \
	mode=$$($(PYTHON) -m measure.checks --mode $(COSIM_BUILD)/cosim_smoke.log) \
		|| { echo "cosim-smoke: FAIL, $$mode"; exit 1; }; \
	grep -q '^smoke passed' $(COSIM_BUILD)/cosim_smoke.log; $(call verdict)

LOGIC_BENCH := $(LOGIC_BUILD)/bench_obj/fourclk_tb
LOGIC_RESET := $(LOGIC_BUILD)/fourclk_reset_tb

logic-test: logic-bench logic-reset
	@echo "logic-test: PASS, logic bench and reset test"

$(LOGIC_BENCH): tb/fourclk_tb.sv $(LOGIC_RTL) rtl/logic.mk
	mkdir -p $(LOGIC_BUILD)
	verilator --binary -j 2 --timescale 1ns/1ps -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-ZERODLY \
		--top-module fourclk_tb --Mdir $(LOGIC_BUILD)/bench_obj -o fourclk_tb \
		tb/fourclk_tb.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/bench_build.log 2>&1 \
		|| { cat $(LOGIC_BUILD)/bench_build.log; echo "logic-bench: FAIL, the bench did not build"; exit 1; }

# the bench exits 0 whatever it finds, so its log is counted
logic-bench: $(LOGIC_BENCH)
	@$(LOGIC_BENCH) +verilator+quiet > $(LOGIC_BUILD)/bench.log 2>&1 \
		&& $(PYTHON) -m measure.logic --log $(LOGIC_BUILD)/bench.log; $(call verdict,,$(comma) see $(LOGIC_BUILD)/bench.log)

$(LOGIC_RESET): tb/fourclk_reset_tb.sv $(LOGIC_RTL) rtl/logic.mk
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $@ tb/fourclk_reset_tb.sv $(LOGIC_RTL)

logic-reset: $(LOGIC_RESET)
	@vvp -n $(LOGIC_RESET) > $(LOGIC_BUILD)/reset.log 2>&1; status=$$?; tail -2 $(LOGIC_BUILD)/reset.log; \
	(exit $$status); $(call verdict,,$(comma) see $(LOGIC_BUILD)/reset.log)

# the product top alone, with no latch allowed
logic-synth:
	@mkdir -p $(LOGIC_BUILD); \
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log \
		-p 'read_slang $(filter-out rtl/fourclk_cosim.sv,$(LOGIC_RTL)) --top fourclk_logic' \
		-p 'synth -top fourclk_logic' -p 'check -assert' \
		-p 'select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*' -p 'stat'; \
	$(call verdict,$(comma) no latch,$(comma) see $(LOGIC_BUILD)/synth.log)
