# leaf cells netlisted by xschem in batch into build/xschem
XSCHEM_LEAVES := bias bank_driver dco dco_buffer ilfd_core out_buffer tspc_div2 tspc_div2_flop tspc_div5 \
	chain_sync tap_input ref_buffer tdc
XSCHEM_NETLISTS := $(XSCHEM_LEAVES:%=build/xschem/%.spice)

.PHONY: schematics

schematics: $(XSCHEM_NETLISTS)
	@echo "schematics: PASS, $(words $(XSCHEM_NETLISTS)) leaf cells netlisted into build/xschem"

# xschem exits 0 on a missing symbol, so its log and the netlist's subcircuit line are checked
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$$HOME/.xschem"
	@cd build/xschem && rm -f $*.spice && xschem --rcfile ../../xschem/xschemrc -n -s -q -x \
		--tcl 'set undo_type memory' -o . -N $*.spice ../../xschem/$*.sch > $*.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -i -E "error|not found|cannot|unable" $*.log \
		|| ! grep -q -E "^\.subckt $* " $*.spice; then \
		echo "$@: FAIL, xschem did not netlist $* (see build/xschem/$*.log)"; rm -f $*.spice; exit 1; fi
