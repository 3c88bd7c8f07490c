# Control logic, its cosimulation library and its gate-level netlist
CONTROL_RTL := rtl/control.sv rtl/control_cosim.sv
COSIM_LIB := build/cosim/control_cosim.so
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: cosim control-gates logic reset-test

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument and refuses to
# run beside an inputs.h, so the wrapper is copied into a clean folder.
$(COSIM_LIB): $(CONTROL_RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/control_cosim.sv build/cosim/control_cosim.v
	cd build/cosim && ngspice vlnggen -- -Wno-fatal control_cosim.v ../../rtl/control.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log >&2; echo "vlnggen built no library" >&2; exit 1; }

control-gates: build/netlist/control_gates.spice

build/netlist/control_gates.spice: rtl/control.sv scripts/synth_control.tcl scripts/gates_to_spice.tcl
	@mkdir -p build/synth build/netlist
	TMPDIR=/tmp STDCELL_LIB=$(STDCELL_LIB) yosys -q -l build/synth/yosys.log -c scripts/synth_control.tcl -- build/synth/control_gates.v
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/gates_to_spice.tcl build/synth/control_gates.v $@

logic:
	@mkdir -p build/logic
	verilator --binary --timing --timescale 1ps/100fs -Wno-fatal --top-module control_tb -Mdir build/logic/obj \
	  -o control_tb rtl/control.sv tb/control_tb.sv > build/logic/verilator.log 2>&1 \
	  || { cat build/logic/verilator.log >&2; exit 1; }
	build/logic/obj/control_tb +verilator+quiet

reset-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_tb.vvp rtl/control.sv tb/reset_tb.sv
	vvp -n build/logic/reset_tb.vvp
