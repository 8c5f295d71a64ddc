.subckt saltune_core inp inn outp outn vcm duty ibias vdd vss
* Tow-Thomas lowpass. R3 is crossed from int2's outputs to int1's inputs in
* place of an inverter, and RQ closes int1 on itself.

* PHASES
XBUF duty vss vss vdd vdd dutyb sky130_fd_sc_hd__buf_4
XNO dutyb p1 p1b p2 p2b vdd vss nonoverlap

* REFERENCES
XB ibias vbn vdd vss bias
XV vcm vdd vss vcm_ref

* INTEGRATORS
X1 inp inn outn outp bpp bpn bpp bpn p1 p1b p2 p2b vcm vbn vdd vss int1
X2 bpp bpn outp outn outp outn p1 p1b p2 p2b vcm vbn vdd vss int2

* WIRING
* The phase lines carry their own estimate in nonoverlap. The buffered duty
* line is about 200 um.
CWD dutyb vss 20f
* Outputs: about 500 um from int2 to int1's R3 array and the pins.
CWOP outp vss 50f
CWON outn vss 50f
.ends
