BUILD := build
PYTHON := python3

.PHONY: deps rtl pytest

# python packages the measurements and tests import
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: Makefile
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib klayout
	touch $@

rtl: $(BUILD)/rtl/lugmix_tester.vvp

$(BUILD)/rtl/lugmix_tester.vvp: tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s lugmix_tester_cosim -o $@ tb/lugmix_tester_cosim.sv rtl/lugmix_ctrl.sv

# the layout tests read the core's GDS
pytest: deps layout
	$(PYTHON) -m pytest -q tests

# every drawn block, by Magic from the kit's device generators
# Each GDS is always rebuilt, because that takes seconds and a planted fault edits a script.
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/lugmix_*.tcl))
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# klayout's own Python draws the pictures, and any Python with the klayout module will do
PYTHON_EXE ?= $(PYTHON)

.PHONY: layout layout-png FORCE

layout: $(LAYOUT_GDS)

$(BUILD)/gds/%.gds: layout/%.tcl FORCE
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< < /dev/null > $(BUILD)/gds/$*.log 2>&1 || { tail -n 20 $(BUILD)/gds/$*.log; exit 1; }
	@test -s $@ || { tail -n 20 $(BUILD)/gds/$*.log; echo "$< wrote no $@" >&2; exit 1; }

layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) doc/plot_layout.py $$cell || exit 1; done

# datasheet and README results tables and the datasheet plots from a finished
# signoff run, RUN being the project root it ran in
.PHONY: datasheet
RUN ?= .

datasheet: deps
	$(PYTHON) doc/datasheet.py $(RUN)

# mismatch runs too long for CI, 20 samples at each of their corners
.PHONY: mismatch dac-mismatch comp-offset

mismatch: dac-mismatch comp-offset

dac-mismatch: deps layout
	signoff sim signoff/mismatch/lugmix.toml dac_codes --samples 20

comp-offset: deps layout
	signoff sim signoff/mismatch/lugmix.toml comp_offset --samples 20

# each block's shortest bench once at every crossing, outside CI
# The comparator runs as the trim bench's nominal sample. SIM_FLAGS can hold -j N.
CROSSINGS := ss_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_CONFIG := signoff/crossings/lugmix_crossings.toml
SIM_FLAGS ?=

.PHONY: crossings

crossings: deps rtl layout
	@status=0; \
	signoff sim $(SIM_FLAGS) $(CROSSING_CONFIG) gain compression dac cmfb startup --corner $(CROSSINGS) || status=1; \
	signoff sim $(SIM_FLAGS) $(CROSSING_CONFIG) trim --samples 0 --corner $(CROSSINGS) || status=1; \
	exit $$status

# whole circuit at typical, then the tests and every configuration's sign-off
# At most six simulations run at once. On the eight-core machines here eight at
# once cost each about twice the CPU time of one alone, and four about 1.25 times.
# With the DAC and comparator extracted, four at once would bring CI near its 120
# minutes there, so we take the shorter wall time at some cost in CPU.
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 6 ? cores : 6 )))

.PHONY: main test signoff

main: deps rtl layout
	signoff sim signoff/lugmix.toml system --corner tt

test: deps rtl pytest signoff

signoff: deps rtl layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status
