# ASATRIM build

SHELL := /bin/bash
BUILD ?= build
export TMPDIR ?= /tmp

.PHONY: all tools test demo signoff check clean layout crossed pictures datasheet

all: tools cosim gates layout

# Check the tools and the PDK
tools:
	@for tool in ngspice yosys verilator iverilog vvp openroad tclsh magic netgen klayout signoff; do \
	    command -v $$tool >/dev/null || { echo "error: $$tool is not installed; see README.md"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 1; }
	@test -n "$$FLOW_HOME" -a -d "$$FLOW_HOME/platforms/ihp-sg13g2" || { echo "error: FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts, with the ihp-sg13g2 platform"; exit 1; }
	@echo 'package require math::fourier; package require json' | tclsh >/dev/null 2>&1 || { echo "error: tcllib is not installed (Debian package tcllib)"; exit 1; }
	@echo "tools and PDK found"

include rtl/engine.mk

# Draw the comparator and the trim DAC with the kit's device generators
LAYOUT_CELLS := comparator trim_dac
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@command -v magic >/dev/null || { echo "error: magic is not installed; see README.md"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "error: $(MAGICRC) not found; PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@mkdir -p $(BUILD)/layout
	@echo "drawing $*"
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { tail -n 20 $*.log; echo "error: magic stopped while drawing $*; see $(BUILD)/layout/$*.log"; exit 1; }
	@test -s $@ || { tail -n 20 $(BUILD)/layout/$*.log; echo "error: layout/$*.tcl wrote no $@"; exit 1; }

# Run the measurement-code tests
test:
	tclsh tests/run.tcl

# Convert a few DC inputs at the typical corner
demo: all
	signoff sim demo/demo.toml convert --corner tt_1p20V_27C

# Run every sign-off configuration, side by side
#
# The converter's configuration runs seven benches at once and the analog one a single
# bench, because the adc bench's 24 conversion parts and the model bench's seeds run
# beside them, and every run that starts early waits while the adc bench converts. The
# analog configuration's calibrate runs start at once and share the adc bench's priority,
# so that they end within their time-out. Both logs are printed once both have ended.
SIGNOFF_CORES_asatrim := -j 7
SIGNOFF_CORES_comparator := -j 1
SIGNOFF_ENV_comparator := ASATRIM_NICE=5
SIGNOFF_CONFIGS = $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))

signoff: all
	@mkdir -p $(BUILD); configs=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); configs="$$configs $$name"; \
	    echo "signoff run $$config, log in $(BUILD)/signoff-$$name.log"; \
	    case $$name in \
	        comparator) cores="$(SIGNOFF_CORES_comparator)"; settings="$(SIGNOFF_ENV_comparator)" ;; \
	        asatrim) cores="$(SIGNOFF_CORES_asatrim)"; settings="" ;; \
	        *) cores=""; settings="" ;; \
	    esac; \
	    env $$settings signoff run $$config $$cores > $(BUILD)/signoff-$$name.log 2>&1 & \
	done; \
	wait; status=0; \
	for name in $$configs; do \
	    cat $(BUILD)/signoff-$$name.log; \
	    tail -n 1 $(BUILD)/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo "CPU time of every simulation (tcl/run_times.tcl):"; \
	tclsh tcl/run_times.tcl $(addprefix $(BUILD)/signoff/,$(SIGNOFF_CONFIGS)) \
	    || echo "error: the CPU time table could not be made; it gates nothing"; \
	exit $$status

# Draw the layout pictures in doc/ with KLayout's Python module
LYP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

pictures: layout
	@test -n "$$PYTHON_EXE" || { echo "error: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	for cell in $(LAYOUT_CELLS); do \
	    $$PYTHON_EXE layout/render.py $(BUILD)/layout/$$cell.gds $(LYP) doc/$${cell}_layout.png || exit 1; \
	done

# Draw the datasheet plots in doc/ from a finished sign-off run
DATASHEET_RUN ?= $(BUILD)/signoff/asatrim
DATASHEET_PLOTS ?= linearity,spectrum,offsets
DATASHEET_LABEL ?=

datasheet:
	@command -v tclsh >/dev/null || { echo "error: tclsh is not installed; see README.md"; exit 1; }
	@command -v gnuplot >/dev/null || { echo "error: gnuplot is not installed; install the Debian package gnuplot-nox"; exit 1; }
	tclsh tcl/datasheet.tcl -plots $(DATASHEET_PLOTS) -work $(BUILD)/datasheet \
	    $(if $(DATASHEET_LABEL),-label "$(DATASHEET_LABEL)") $(DATASHEET_RUN)

# Run each block's shortest benches at the crossed corners, outside CI
CROSSED_CORNERS := ss_1p14V_0C,ss_1p14V_85C,ff_1p14V_85C,ff_1p26V_0C,sf_1p14V_27C,fs_1p14V_27C,ss_1p14V_0C_bcs,ff_1p26V_85C_wcs
CROSSED_BENCHES := calibrate trim_recovery sampling startup stability

# The converter's configuration less its rows at 85 C and 1.14 V on locked corners, whose
# crossings the list above runs directly; signoff sim would run them again at every crossing.
build/crossed-converter.toml: signoff/asatrim.toml
	@mkdir -p build
	awk 'BEGIN { RS = ""; ORS = "\n\n" } !(/^\[\[spec\]\]/ && /\nat *= *\{[^}\n]*temp/)' $< > $@

crossed: all build/crossed-converter.toml
	@mkdir -p $(BUILD)
	set -o pipefail; status=0; \
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	    --out $(BUILD)/crossed 2>&1 | tee $(BUILD)/crossed.log || status=$$?; \
	tclsh tcl/corners_table.tcl $(CROSSED_CORNERS) $(BUILD)/crossed \
	    "signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0" \
	    > $(BUILD)/corners.rst && mv $(BUILD)/corners.rst doc/corners.rst && echo "wrote doc/corners.rst"; \
	exit $$status

# Build, test and sign off, as CI does
check: test signoff

clean:
	rm -rf $(BUILD)
