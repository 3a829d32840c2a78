MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/ilfd_core.gds
LAYOUT_PLOT := doc/plots/ilfd_core_layout.png
# Magic exits 0 after an error in its script, so the log is searched for one
MAGIC_ERRORS := Error|error|Unrecognized|couldn.t|invalid|must be at least

.PHONY: layout layout-plot

# ILFD core drawn by layout/ilfd_core.tcl, from the project's root
layout: need-pdk
	@command -v magic > /dev/null || { echo "layout: FAIL, magic not found on PATH"; exit 1; }; \
	mkdir -p build; rm -f $(LAYOUT_GDS); \
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ilfd_core.tcl < /dev/null > build/layout.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ]; then echo "layout: FAIL, magic exit $$status (build/layout.log)"; exit 1; fi; \
	if grep -E '$(MAGIC_ERRORS)' build/layout.log; then \
		echo "layout: FAIL, magic reported the lines above (build/layout.log)"; exit 1; fi; \
	test -s $(LAYOUT_GDS) || { echo "layout: FAIL, magic wrote no $(LAYOUT_GDS) (build/layout.log)"; exit 1; }; \
	echo "layout: PASS, $(LAYOUT_GDS) written"

# picture of the drawn core by KLayout, for the README
layout-plot: layout
	@test -n "$$PYTHON_EXE" || { echo "layout-plot: FAIL, PYTHON_EXE is not set"; exit 1; }; \
	mkdir -p doc/plots; \
	$$PYTHON_EXE layout/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_PLOT); $(call verdict,$(comma) $(LAYOUT_PLOT) written)
