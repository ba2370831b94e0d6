# astavi: build, sign off and test balun_lna

DESIGN ?= designs/balun_lna.toml
CONFIG ?= signoff/balun_lna.toml
VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CORNERS = tt ss_cold ff_hot ff_hot_low sf fs
PDK_ROOT ?= /opt/pdk
JOBS ?= 8

.PHONY: all build netlist layout check-layout signoff test venv tables first first-doc refine refine-bench refine-bench-doc refine-doc bench-simulate study-spread study-vmax study-twotone op-corners op-table spec-table transient-table studies study-core study-table core-wiring patched-runs patches clean

all: build signoff

# Install the package and its test tools
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# Build the netlists and the drawn cells from the design point
netlist:
	$(PYTHON) -m astavi.cli netlist $(DESIGN)

layout:
	$(PYTHON) -m astavi.cli layout $(DESIGN)

# Check the guard ring and the matched groups of the drawn cell
check-layout: layout
	$(PYTHON) -m astavi.checks.layout build/gds/balun_core.gds $(DESIGN)

build: venv
	$(MAKE) netlist layout PYTHON=$(VENV)/bin/python

# Sweep the kit's models into the gm/ID and gm/IC tables
tables: venv
	$(VENV)/bin/python -m astavi.cli tables --out build/tables

# Size balun_lna from its specification and simulate the first point
first: tables
	$(VENV)/bin/python -m astavi.cli size specs/balun_lna.toml --tables build/tables --out build/balun_lna

# Copy the budget report of the first sizing into the docs
first-doc: first
	cp build/balun_lna/first.md doc/first_sizing.md

# Refine the first sizing over every corner of the sign-off into the design point
refine: first
	$(VENV)/bin/python -m astavi.cli refine specs/balun_lna.toml --first build/balun_lna/first.toml --out build/balun_lna --design $(DESIGN) --jobs $(JOBS)

# Refine the first sizing into build/refine_bench without touching the design point, for the benchmark
refine-bench: first
	$(VENV)/bin/python -m astavi.cli refine specs/balun_lna.toml --first build/balun_lna/first.toml --out build/refine_bench --design build/refine_bench/design.toml --jobs $(JOBS)

# Copy the working-set search's report (make refine-bench) into the docs and set it beside the search at
# every corner of the report TODAY, made by the command TODAY_RUN, in doc/refine.md
refine-bench-doc:
	sed '1s/.*/# Refinement of balun_lna by the working-set search/' build/refine_bench/refine.md > doc/refine_working_set.md
	$(PYTHON) -m astavi.refine bench doc/refine.md $(TODAY) build/refine_bench/refine.md "$(TODAY_RUN)" "astavi refine specs/balun_lna.toml --first build/balun_lna/first.toml --jobs $(JOBS) (make refine-bench)"

# Copy the refinement report into the docs, with the worst corners before the bias change beside it
refine-doc:
	$(PYTHON) -m astavi.refine doc/refine_before_bias.md build/balun_lna/refine.md doc/refine.md

# Study the supply-current spread of the design point over the corners into the docs
study-spread: venv
	$(VENV)/bin/python studies/current_spread.py $(DESIGN) doc/current_spread.md

# Study the rppd voltages of the design point against the vmax of the kit's resistor model into the docs
study-vmax: venv
	$(VENV)/bin/python studies/rppd_vmax.py $(DESIGN) doc/rppd_vmax.md

# Study how the two-tone bench converges with its time step and settling time into the docs
study-twotone: venv
	$(VENV)/bin/python studies/twotone_convergence.py $(DESIGN) doc/twotone_convergence.md

# Time batch runs against one ngspice process a candidate, a benchmark and not a test
bench-simulate: venv
	$(VENV)/bin/python benches/bench_simulate.py

# Run every check of signoff on what was built
signoff: build
	signoff run $(CONFIG)

# Run the tests
test: venv
	$(VENV)/bin/python -m pytest

# Print the op bench at every locked corner on the schematic
op-corners: netlist
	for corner in $(CORNERS); do signoff sim $(CONFIG) op --corner $$corner --schematic || exit 1; done

# Write the op table of every corner into the docs
op-table: netlist
	$(PYTHON) -m astavi.optable $(CONFIG) doc/op_corners.md

# Write the spec table of every corner into the docs, after a signoff run
spec-table:
	$(PYTHON) -m astavi.spectable $(CONFIG) build/signoff/balun_lna/spec/values.csv doc/spec_corners.md

# Write the tran and twotone figures of every corner into the docs, after a signoff run
transient-table:
	$(PYTHON) -m astavi.transients $(CONFIG) build/signoff/balun_lna/spec doc/transient_corners.md

# Run the study decks, one ngspice process each, with the kit's init file
studies:
	mkdir -p build/studies
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -c "from astavi import kit; kit.init_file('build/studies')"
	for deck in studies/*.sp; do \
		echo "== $$deck"; \
		(cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$(basename $$deck .sp).log 2>&1) || exit 1; \
		grep -E "^[a-z_]+ = " build/studies/$$(basename $$deck .sp).log || exit 1; \
	done

# Compare the block with the schematic and the extracted balun_core, after a signoff run
study-core: netlist
	$(PYTHON) -m astavi.study $(CONFIG) build/netlist/balun_lna.spice build/netlist/balun_core.spice \
		--extracted build/signoff/balun_lna/netlists/balun_core.spice

# Sum the extracted wiring capacitance on the collectors of balun_core, after a signoff run
core-wiring:
	$(PYTHON) -m astavi.wiring build/signoff/balun_lna/netlists/balun_core.spice ce_c cb_c

# Write the study of the schematic at every corner into the docs
study-table: netlist
	$(PYTHON) -m astavi.study $(CONFIG) build/netlist/balun_lna.spice build/netlist/balun_core.spice \
		--all --table doc/study_corners.md

# Write the deliberate-bug patches from their table on the present design point
patches: venv
	$(VENV)/bin/python tests/make_patches.py

# Judge every row on patched copies: the fault draw's survivors and the half-area CB arm
patched-runs: netlist
	$(PYTHON) -m astavi.patched $(CONFIG) tests/draw/*.patch tests/misses/*.patch \
		--show s11/schematic --show gain_imbalance/schematic --show phase_imbalance/schematic --table doc/patched_runs.md

clean:
	rm -rf build
