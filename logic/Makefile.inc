LOGIC_BUILD := build/logic
HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/duty_gen.vvp $(LOGIC_BUILD)/duty_gen_synth.v $(LOGIC_BUILD)/duty_gen_cells.spice

# d_cosim takes the first top module of the image, so name it
$(LOGIC_BUILD)/duty_gen.vvp: rtl/duty_gen.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s duty_gen -o $@ $<

# abc hangs when TMPDIR is a long path
$(LOGIC_BUILD)/duty_gen_synth.v: rtl/duty_gen.sv logic/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(HD_LIBERTY) NETLIST=$@ yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# The power bench instantiates the netlist as duty_gen_cells
$(LOGIC_BUILD)/duty_gen_cells.spice: $(LOGIC_BUILD)/duty_gen_synth.v logic/spice.tcl
	TMPDIR=/tmp NETLIST=$< CELLS_SPICE=$(HD_SPICE) SPICE=$@ SUBCKT=duty_gen_cells \
	  yosys -q -l $(LOGIC_BUILD)/spice.log -c logic/spice.tcl
