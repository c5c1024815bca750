# QUOTL

PYTHON ?= python3
SIGNOFF ?= signoff
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test layout layout-png core-load signoff tables reference datasheet-plots plots gstep overload sensitivity crossings low-g code-sweep clean

# imd bench at tt, figures printed
sim: layout
	$(SIGNOFF) sim signoff/quotl.toml imd --corner tt --samples 0

# unit tests, the core's GDS, then every sign-off configuration
check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# drawn core, written to build/gds (never committed)
layout:
	$(PYTHON) layout/quotl_core.py -o build/gds/quotl_core.gds

# picture of the drawn core for the docs
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/gds/quotl_core.gds doc/layout.png

# C-node load table of the extracted core at tt
core-load: layout
	$(SIGNOFF) extract signoff/quotl_core.toml quotl_core
	$(PYTHON) benches/core_load.py --netlist build/extracted/quotl_core.spice --table --write tables/core_load.md

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# gm/ID tables, a few minutes of ngspice
tables:
	$(PYTHON) scripts/gmid_sweep.py

# uncompensated bench netlist for imd_compare
reference:
	$(PYTHON) benches/make_reference.py

# g step from 1/16 to 1 and back, recorded outside CI
gstep: layout
	$(SIGNOFF) sim signoff/quotl.toml gstep --corner tt
	$(SIGNOFF) sim signoff/quotl.toml gstep --corner ss_cold
	$(SIGNOFF) sim signoff/quotl.toml gstep --corner ff_hot

# change of the worse IMD product with 50 fF at each node, over an hour (83 nodes, two at a time)
sensitivity:
	$(PYTHON) scripts/imd_sensitivity.py --jobs 2

# input overload above its bias at the three corners, recorded outside CI
overload: layout
	$(SIGNOFF) sim signoff/quotl.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/overload

# ac, noise and imd at the crossings of process, supply and temperature, and imd at both
# ends of the gain code, recorded outside CI
crossings: layout
	status=0; \
	$(SIGNOFF) sim signoff/quotl.toml ac noise imd --corner ss_cold,ff_hot --at vdd=1.5,1.98 --at temp=0,70 \
		--samples 0 -j 4 --out build/crossings 2>&1 | tee build/crossings.log || status=1; \
	$(SIGNOFF) sim signoff/quotl.toml imd --corner tt --at gain_code=0,127 \
		--samples 0 -j 2 --out build/crossings_gain 2>&1 | tee build/crossings_gain.log || status=1; \
	exit $$status

# the response and IMD at the low end of g, and the headroom table over g, recorded outside CI
low-g: layout
	mkdir -p build/low_g
	status=0; \
	$(SIGNOFF) sim signoff/quotl.toml ac --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
		--out build/low_g/ac 2>&1 | tee build/low_g/ac.log || status=1; \
	$(SIGNOFF) sim signoff/quotl.toml imd_bias --corner tt,ss_cold,ff_hot --at g_mean=0.0625,0.25 \
		--samples 0 -j 3 --out build/low_g/imd_bias 2>&1 | tee build/low_g/imd_bias.log || status=1; \
	$(PYTHON) scripts/budgets.py --jobs 3 2>&1 | tee build/low_g/budgets.log || status=1; \
	exit $$status

# cutoff at every trim code at tt and ss_cold and the step between adjacent codes, recorded outside CI;
# it fails while a step reaches 2.5 % or falls, and while a row of the ac bench misses
TRIM_CODES := $(shell seq -s, 0 31)
code-sweep: layout
	mkdir -p build/code_sweep_log
	status=0; \
	$(SIGNOFF) sim signoff/quotl.toml ac --corner tt,ss_cold --samples 0 --at trim_code=$(TRIM_CODES) \
		-j 2 --out build/code_sweep 2>&1 | tee build/code_sweep_log/ac.log || status=1; \
	$(PYTHON) scripts/code_steps.py build/code_sweep --write build/code_sweep_log/steps.md || status=1; \
	exit $$status

# datasheet curves from the ac, imd and noise benches at tt, and the layout picture
datasheet-plots: layout-png
	$(SIGNOFF) sim signoff/quotl.toml ac --corner tt --samples 0 --at trim_code=0,8,16,24,31 \
		-j 2 --out build/plots/ac
	$(SIGNOFF) sim signoff/quotl.toml imd noise --corner tt --samples 0 -j 2 --out build/plots/tt
	$(SIGNOFF) sim signoff/quotl.toml model --corner tt --samples 0 --out build/plots/model
	$(PYTHON) scripts/plots.py --runs build/plots --out doc

plots: datasheet-plots

clean:
	rm -rf build .pytest_cache
