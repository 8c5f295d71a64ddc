.subckt cint top bot
* Eight equal units of cap_mim_m3_1 make 14.9 pF. The top plate faces the
* summing node, so the bottom plate's parasitic sits on the output.
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46 $ 1.86 pF unit, 8 for 14.9 pF, which centres the code range between its two rows
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
XC8 top bot sky130_fd_pr__cap_mim_m3_1 W=30.46 L=30.46
.ends
