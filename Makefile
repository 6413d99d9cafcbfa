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

# cells/cdac.spice is committed with its generator; it must match a fresh copy
generated:
	@mkdir -p build/generated
	$(TCLSH) scripts/gen_cdac.tcl build/generated/cdac.spice
	diff -u cells/cdac.spice build/generated/cdac.spice

# ==============================================================================
# Tests
# ==============================================================================

test-tcl:
	$(TCLSH) tests/tester.test.tcl

test-logic: logic
	sh tests/logic/run.sh

# Tester cases on the comparator at tt; listed misses do not fail the build
test-tester:
	$(TCLSH) tests/tester_cases.tcl

convert: logic
	$(TCLSH) tests/convert.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: logic pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: generated test-tcl test-logic test-tester signoff

clean:
	rm -rf build
