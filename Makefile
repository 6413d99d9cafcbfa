# ------------------------------------------------------------------------------
# Makefile   Build, test and sign-off of gyrtrimsar
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
TCLSH   ?= tclsh
YOSYS   ?= yosys
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: all logic generated test test-tcl test-logic test-tester convert signoff pending clean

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
# Tests
# ==============================================================================

test-tcl:
	$(TCLSH) tests/tester.test.tcl

test-logic: logic
	$(TCLSH) tests/logic/run_tests.tcl

# Tester cases on the comparator at tt; listed misses do not fail the build
test-tester:
	$(TCLSH) tests/tester_cases.tcl

convert: logic
	$(TCLSH) tests/convert.tcl

pending:
	@echo "Open items (signoff/pending), printed in full:"
	@cat signoff/pending

signoff: logic build/generated/cdac.spice pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: generated test-tcl test-logic test-tester signoff

clean:
	rm -rf build
