.subckt bias ibias vbn vdd vss
XD ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias unit: 10 uA at gm/ID 19, VDSAT 73 mV

* VBN FILTER
* The line reaches about 160 units of gate in two op-amps. 20 kOhm and 2 pF
* keep ibias pin noise and kickback off it, with a corner near 4 MHz.
XRF ibias vbn vss sky130_fd_pr__res_high_po W=1.41 L=86.8 $ 20 kOhm
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 $ 2 pF

* WIRING
* About 0.1 fF/um over 1 mm of vbn routing to both op-amps.
CW vbn vss 100f
.ends
