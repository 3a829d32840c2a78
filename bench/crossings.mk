# each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI
crossings: schematics
	python3 -m measure.crossings --folder build/crossings

.PHONY: crossings
