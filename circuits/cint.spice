.subckt cint top bot
* Eight equal units of cap_mim_m3_1 make 15 pF. The top plate faces the
* summing node, so the bottom plate's parasitic sits on the output.
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6 $ 1.87 pF unit, 8 of them for 15 pF
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
XC8 top bot sky130_fd_pr__cap_mim_m3_1 W=30.6 L=30.6
.ends
