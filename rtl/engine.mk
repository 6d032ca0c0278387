# SAR engine build

BUILD ?= build
ENGINE_RTL := rtl/sar_engine.sv
ENGINE_COSIM_TOP := rtl/sar_engine_cosim.v
ENGINE_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ENGINE_CELLS_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: cosim gates engine-tools-cosim engine-tools-gates

# Check tools and kit
engine-tools-cosim:
	@command -v ngspice >/dev/null 2>&1 || { echo "engine.mk: ngspice not found on PATH" >&2; exit 1; }
	@command -v verilator >/dev/null 2>&1 || { echo "engine.mk: verilator not found on PATH" >&2; exit 1; }

engine-tools-gates:
	@command -v yosys >/dev/null 2>&1 || { echo "engine.mk: yosys not found on PATH" >&2; exit 1; }
	@command -v tclsh >/dev/null 2>&1 || { echo "engine.mk: tclsh not found on PATH" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "engine.mk: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(ENGINE_LIBERTY)" || { echo "engine.mk: Liberty file $(ENGINE_LIBERTY) not found" >&2; exit 1; }
	@test -f "$(ENGINE_CELLS_SPICE)" || { echo "engine.mk: cell netlist $(ENGINE_CELLS_SPICE) not found" >&2; exit 1; }

# Co-simulation library
cosim: $(BUILD)/cosim/sar_engine_cosim.so

# Build in a clean folder, because vlnggen stops on a stale inputs.h.
$(BUILD)/cosim/sar_engine_cosim.so: $(ENGINE_COSIM_TOP) $(ENGINE_RTL) | engine-tools-cosim
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp $(ENGINE_COSIM_TOP) $(ENGINE_RTL) $(BUILD)/cosim/
	cd $(BUILD)/cosim && ngspice vlnggen sar_engine_cosim.v sar_engine.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; echo "engine.mk: vlnggen wrote no $@" >&2; exit 1; }

# Gate-level netlist and its transistor view
gates: $(BUILD)/engine/sar_engine_gates.spice

$(BUILD)/engine/sar_engine_gates.v: $(ENGINE_RTL) tcl/synth_engine.tcl | engine-tools-gates
	mkdir -p $(BUILD)/engine
	TMPDIR=/tmp ENGINE_RTL=$(ENGINE_RTL) ENGINE_LIBERTY=$(ENGINE_LIBERTY) ENGINE_OUT=$@ \
	  yosys -q -l $(BUILD)/engine/synth.log -c tcl/synth_engine.tcl

$(BUILD)/engine/sar_engine_gates.spice: $(BUILD)/engine/sar_engine_gates.v tcl/verilog_to_spice.tcl | engine-tools-gates
	tclsh tcl/verilog_to_spice.tcl $< $(ENGINE_CELLS_SPICE) sar_engine_gates $@
