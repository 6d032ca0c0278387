# ASATRIM build

SHELL := /bin/bash
BUILD ?= build
export TMPDIR ?= /tmp

.PHONY: all tools test demo signoff check clean

all: tools cosim gates

# Check the tools and the PDK
tools:
	@for tool in ngspice yosys verilator iverilog tclsh signoff; do \
	    command -v $$tool >/dev/null || { echo "error: $$tool is not installed; see README.md"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 1; }
	@echo "tools and PDK found"

include rtl/engine.mk

# Run the measurement-code tests
test:
	tclsh tests/run.tcl

# Convert a few DC inputs at the typical corner
demo: all
	signoff sim demo/demo.toml convert --corner tt_1p20V_27C

# Run every sign-off configuration
signoff: all
	@mkdir -p $(BUILD); status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Build, test and sign off, as CI does
check: test signoff

clean:
	rm -rf $(BUILD)
