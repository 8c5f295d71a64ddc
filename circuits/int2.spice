.subckt int2 ap an outp outn p1 p1b p2 p2b vcm vbn vdd vss
* Lossless integrator with one branch. Each input drives the summing node of
* opposite sign, so the integrator inverts.

* AMPLIFIER
XA sp sm outp outn cmc vbn vdd vss stup ota
XF outp outn vcm cmc vbn vdd vss stup cmfb

* INTEGRATING CAPACITORS
XCP sm outp cint
XCN sp outn cint

* BRANCH
XR2 ap an sm sp p1 p1b p2 p2b vcm vss sw2r lu=30 wn=37.7 wp=18.9 wpark=1.3 $ R1 = 14.25k for 21k effective at level 27

* WIRING
* Summing nodes: 150 um to the input pair. Outputs: 500 um to the R3 array
* and the output pins, plus the MIM bottom plate.
CWSP sp vss 15f
CWSM sm vss 15f
CWOP outp vss 150f
CWON outn vss 150f
.ends
