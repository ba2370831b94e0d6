# astavi: build, sign off and test balun_lna

DESIGN ?= designs/balun_lna.toml
CONFIG ?= signoff/balun_lna.toml
VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CORNERS = tt ss_cold ff_hot ff_hot_low sf fs
PDK_ROOT ?= /opt/pdk
JOBS ?= 8

.PHONY: all build netlist layout lef layout-picture check-layout check-current check-resistance current-table resistance-table schematic-values signoff test venv tables first first-doc refine refine-bench refine-bench-doc refine-doc bench-simulate study-spread study-vmax study-twotone op-corners op-table spec-table transient-table studies study-core study-table core-wiring patched-runs patches clean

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

# Write the LEF abstract of the drawn block, from the GDS that make layout drew
lef:
	$(PYTHON) -m astavi.cli lef build/gds/balun_lna.gds --out build/lef/balun_lna.lef

# Check the guard ring and matched groups of the drawn cells, and the mirrored output paths of the block
check-layout: layout
	$(PYTHON) -m astavi.checks.layout build/gds/balun_core.gds $(DESIGN)
	$(PYTHON) -m astavi.checks.layout build/gds/balun_lna.gds $(DESIGN)

# Draw the picture of the block's floorplan for its document
layout-picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r astavi/layout/picture.py \
		-rd gds=build/gds/balun_lna.gds -rd png=doc/balun_lna.png -rd width=1200 -rd height=760

# Check the wires that carry bias current against the kit's current densities at ff_hot
check-current: netlist layout
	$(PYTHON) -m astavi.checks.current build/gds $(DESIGN)

# Check the resistance of the input and output wires, which the extraction without wire resistance leaves out
check-resistance: layout
	$(PYTHON) -m astavi.checks.resistance build/gds/balun_lna.wires.json

# Write the table of the input and output wires' resistance into the block's document
resistance-table: layout
	$(PYTHON) -m astavi.checks.resistance build/gds/balun_lna.wires.json --into doc/balun_lna.md

# Write the table of the bias wires into the block's document
current-table: netlist layout
	$(PYTHON) -m astavi.checks.current build/gds $(DESIGN) --into doc/balun_lna.md

build: venv
	$(MAKE) netlist layout PYTHON=$(VENV)/bin/python
	$(MAKE) lef PYTHON=$(VENV)/bin/python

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

# Benches that make schematic-values runs on the schematic
SCHEMATIC_BENCHES = op ac sp tran noise twotone

# Simulate every bench on the schematic at every corner and merge their values for the spec table. signoff sim
# exits 1 where a row misses, which the table shows; any other status, or a row line that is neither met nor
# missed, stops the target
schematic-values: netlist
	mkdir -p build/schematic
	for bench in $(SCHEMATIC_BENCHES); do \
		status=0; signoff sim $(CONFIG) $$bench --schematic -j $(JOBS) > build/schematic/$$bench.out 2>&1 || status=$$?; \
		cat build/schematic/$$bench.out; \
		[ $$status -eq 0 ] || [ $$status -eq 1 ] || exit 1; \
		grep -q '^row ' build/schematic/$$bench.out || { echo "schematic-values: signoff sim printed no row of $$bench"; exit 1; }; \
		if grep '^row ' build/schematic/$$bench.out | grep -Ev '^row [a-z0-9_]+, (met|missed) on the schematic: ' ; then \
			echo "schematic-values: a row of $$bench above is neither met nor missed"; exit 1; fi; \
	done
	$(PYTHON) -m astavi.spectable --merge build/schematic/values.csv $(foreach bench,$(SCHEMATIC_BENCHES),build/signoff/balun_lna.sim.$(bench)/spec/values.csv)

# Write the spec table of every corner into the docs, the schematic beside the extracted block, after a
# signoff run and make schematic-values
spec-table:
	$(PYTHON) -m astavi.spectable $(CONFIG) build/signoff/balun_lna/spec/values.csv doc/spec_corners.md \
		--also build/schematic/values.csv \
		--name '`signoff sim $(CONFIG) BENCH --schematic` for every bench, merged by `make schematic-values`' \
		--netlist build/signoff/balun_lna/netlists/balun_lna.spice --spec specs/balun_lna.toml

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
