.subckt int2 ap an aop aon outp outn p1 p1b p2 p2b vcm vbn vdd vss
* Lossless integrator with one branch. Each input drives the summing node of
* opposite sign, so the integrator inverts. The op-amp's outputs leave as aop
* and aon apart from outp and outn, so a loop probe can sit between them; the
* level above joins them.

* AMPLIFIER
XA sp sm aop aon cmc vbn vdd vss stup ota
XF outp outn vcm cmc vbn vdd vss stup cmfb

* INTEGRATING CAPACITORS
XCP sm outp cint
XCN sp outn cint

* BRANCH
XR2 ap an sm sp e1p e1n e2p e2n p1 p1b p2 p2b vcm vss sw2r lu=30 wn=37.7 wp=18.9 wpark=1.3 $ R1 = 14.25k for 21k effective at level 27
.ends
