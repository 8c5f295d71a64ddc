* CELLS
* The kit's standard cells, every block of circuits/ and the levels above them
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/cint.spice
.include $ROOT/circuits/ota.spice
.include $ROOT/circuits/cmfb.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/vcm_ref.spice
.include $ROOT/circuits/nonoverlap.spice
.include $ROOT/circuits/sw2r.spice
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/saltune_core.spice
