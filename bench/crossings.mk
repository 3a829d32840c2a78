# each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI
CROSSINGS_JOBS ?= 2

crossings: schematics
	@$(PYTHON) -m measure.crossings --folder build/crossings --jobs "$(CROSSINGS_JOBS)"; \
	$(call verdict,$(comma) every row met at the four crossings,$(comma) see the line above)

.PHONY: crossings
