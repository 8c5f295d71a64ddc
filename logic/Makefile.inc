PDK_ROOT ?= /opt/pdk
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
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

$(LOGIC_BUILD)/duty_gen_cells.spice: $(LOGIC_BUILD)/duty_gen_synth.v saltune/vlog2spice.py
	$(PYTHON) -m saltune.vlog2spice $< --cells $(HD_SPICE) --top duty_gen --name duty_gen_cells -o $@
