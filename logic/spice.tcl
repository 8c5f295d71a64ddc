yosys -import

set netlist $::env(NETLIST)
set cells $::env(CELLS_SPICE)
set output $::env(SPICE)
set name $::env(SUBCKT)

# CELL PORTS
# write_spice takes each cell's port order from the module that it read, so
# every kit cell is declared as a blackbox with the ports of its .subckt line.
set file [open $cells]
set text [read $file]
close $file
set stubs {}
set cell {}
foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $pins] *=*]
    set declarations [join [lmap port $ports {string cat "inout " $port ";"}] " "]
    lappend stubs "(* blackbox *) module $cell ([join $ports ", "]); $declarations endmodule"
  }
}
if {[llength $stubs] == 0} {
  error "$cells holds no .subckt"
}
set stub_file [file rootname $output]_ports.v
set file [open $stub_file w]
puts $file [join $stubs "\n"]
close $file

# NETLIST
yosys read_verilog -lib $stub_file
yosys read_verilog $netlist
yosys hierarchy -check -top duty_gen
yosys rename duty_gen $name
yosys setattr -mod -unset top $name

# SUPPLIES
# The netlist has no supply pins, so vdd and vss become the last two ports
# and reach every cell's rails and wells.
yosys cd $name
yosys add -input vdd 1
yosys add -input vss 1
foreach instance [tee -q -s result.string select -list t:*] {
  set instance [lindex [split $instance /] end]
  foreach {pin net} {VPWR vdd VPB vdd VGND vss VNB vss} {
    yosys connect -port $instance $pin $net
  }
}
yosys cd

yosys check -assert
yosys write_spice -neg vss -pos vdd $output
