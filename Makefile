# ------------------------------------------------------------------------------
# Makefile   Build, test and sign-off of gyrtrimsar
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
SIGNOFF ?= signoff
TCLSH   ?= tclsh
YOSYS   ?= yosys
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all logic layout rules node-caps test-node-caps generated test test-steps test-tcl test-logic test-tester convert signoff pending adc-sweep crossings offset-sigma clean model test-model model-sweep plots

all: logic

# ==============================================================================
# Logic netlist
# ==============================================================================

logic: build/logic/sar_logic.spice

build/logic/sar_logic.v: rtl/sar_logic.sv scripts/synth_logic.tcl
	$(YOSYS) -q -c scripts/synth_logic.tcl

build/logic/sar_logic.spice: build/logic/sar_logic.v scripts/logic_spice.tcl
	$(TCLSH) scripts/logic_spice.tcl

# ==============================================================================
# Generated sources
# ==============================================================================

# cells/cdac.spice is committed with its generator; signoff's rebuilt check
# compares it with the fresh copy, and make generated prints any difference.
build/generated/cdac.spice: scripts/gen_cdac.tcl
	@mkdir -p build/generated
	$(TCLSH) scripts/gen_cdac.tcl $@

generated: build/generated/cdac.spice
	diff -u cells/cdac.spice build/generated/cdac.spice

# ==============================================================================
# Comparator layout and rule measurement
# ==============================================================================

MAGIC   ?= magic
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Draws build/layout/comparator.mag and .gds; both configurations read it
layout: build/layout/comparator.mag

build/layout/comparator.mag: layout/comparator.tcl cells/comparator.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl

# LU.b and wide-metal spacing on the drawn comparator, then the script's own tests
rules: layout
	$(PYTHON) scripts/measure_rules.py build/layout/comparator.gds comparator
	$(PYTHON) tests/rules/test_measure_rules.py

# Wiring capacitance of the comparator's sensitive nets, from its extraction
node-caps: layout
	$(SIGNOFF) extract signoff/comparator.toml comparator
	$(TCLSH) scripts/node_caps.tcl build/extracted/comparator.spice build/layout/comparator.mag

test-node-caps:
	$(TCLSH) tests/node_caps.test.tcl

# ==============================================================================
# Real-number model
# ==============================================================================

# Built once under each simulator; bench model and its tests run the builds
VERILATOR     ?= verilator
IVERILOG      ?= iverilog
MODEL_SOURCES := model/model_bench.sv model/gyrtrimsar_model.sv rtl/sar_logic.sv \
                 model/sg13g2_lgcp_1.v build/model/kit_cells.v

model: build/model/model.vvp build/model/verilator/model_bench

build/model/kit_cells.v: scripts/model_cells.tcl
	$(YOSYS) -q -c scripts/model_cells.tcl

build/model/model.vvp: $(MODEL_SOURCES)
	$(IVERILOG) -g2012 -o $@ $(MODEL_SOURCES)

# The model's decision delay is computed at run time, hence ZERODLY
build/model/verilator/model_bench: $(MODEL_SOURCES)
	$(VERILATOR) --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
		--top-module model_bench -Mdir build/model/verilator -o model_bench $(MODEL_SOURCES) > build/model/verilator.log

test-model: model
	$(TCLSH) tests/model/run_tests.tcl

# Datasheet curves from a whole signoff run of signoff/gyrtrimsar.toml,
# outside CI, into doc/model_linearity.png and doc/offset_temperature.png
plots: model
	$(TCLSH) scripts/plots.tcl

# Records too long for CI, on the model; results in doc/model_sweep.rst
model-sweep: model layout
	$(TCLSH) scripts/model_sweep.tcl

# ==============================================================================
# SAR logic flow
# ==============================================================================

.PHONY: flow flow-bench

# Stock OpenROAD flow of rtl/sar_logic.sv into build/flow, slow and fast Liberty
flow:
	$(TCLSH) flow/flow.tcl build/flow

# The flow, then the slack, borrow, violation and area figures of bench flow
flow-bench:
	$(TCLSH) benches/flow.tcl

# ==============================================================================
# Tests
# ==============================================================================

test-tcl:
	$(TCLSH) tests/tester.test.tcl
	$(TCLSH) tests/measure.test.tcl
	$(TCLSH) tests/noise.test.tcl

test-logic: logic
	$(TCLSH) tests/logic/run_tests.tcl

# Tester cases on the comparator at tt; listed misses do not fail the build
test-tester: logic layout
	$(TCLSH) tests/tester_cases.tcl

convert: logic layout
	$(TCLSH) tests/convert.tcl

pending:
	@echo "Open items (signoff/pending), printed in full:"
	@cat signoff/pending

# Both configurations run at once, because the comparator's single-threaded
# DRC would otherwise leave cores idle. Each log is printed whole at the end.
# signoff splits its jobs evenly over the three planted faults of
# gyrtrimsar, which run after every row, so one job more for every eight
# cores gives each fault three jobs on 8 cores in place of two.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + $$(nproc) / 8 )))

signoff: logic layout model build/generated/cdac.spice pending
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/signoff_$$name.log; \
	done; \
	exit $$status

# The trim cases and sign-off share the cores; the tests before them are short.
test-steps: generated test-tcl test-logic test-model rules test-node-caps node-caps
	@$(MAKE) --no-print-directory -j 2 test-tester signoff

# Recorded sweep of bench adc over twelve other inputs and ten mismatch
# samples, outside CI; results in doc/adc_sweep.rst
adc-sweep: logic layout
	$(TCLSH) tests/adc_sweep.tcl

# Untrimmed offset sigma of the extracted comparator over twenty samples,
# outside CI; results in doc/offset_sigma.rst
offset-sigma: layout
	$(TCLSH) scripts/offset_sigma.tcl

# Shortest analog benches at the crossings that the corners leave out, outside
# sign-off; results in doc/crossings.rst
crossings: layout
	$(TCLSH) scripts/crossings.tcl

# The CPU total counts every process that make waited for, ngspice included.
# times runs in this shell, because in a pipe it would count a subshell.
test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory test-steps || status=$$?; \
	mkdir -p build; times > build/cpu_times.txt; \
	awk -v wall=$$(( $$(date +%s) - start )) 'NR == 2 { \
		split($$1, user, /[ms]/); split($$2, kernel, /[ms]/); \
		cpu = user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60; \
		printf "make test: CPU total %.1f min (user %.1f, system %.1f), wall %.1f min\n", \
			cpu, user[1] + user[2] / 60, kernel[1] + kernel[2] / 60, wall / 60 }' build/cpu_times.txt; \
	exit $$status

clean:
	rm -rf build
