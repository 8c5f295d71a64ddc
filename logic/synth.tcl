yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# READ
read_liberty -lib $liberty
read_slang rtl/duty_gen.sv --top duty_gen
synth -top duty_gen -flatten

# CELL MAPPING
# The lpflow cells are power-gating cells and are kept out of plain logic.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# CONSTANTS AND CHECKS
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
