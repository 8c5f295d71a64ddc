.subckt int1 ap an fp fn qp qn outp outn p1 p1b p2 p2b vcm vbn vdd vss
* Lossy integrator. Every branch drives the summing node of opposite sign, so
* each input is inverted. The crossing of R3 and the RQ loop are made at the top.

* AMPLIFIER
XA sp sm outp outn cmc vbn vdd vss stup ota
XF outp outn vcm cmc vbn vdd vss stup cmfb

* INTEGRATING CAPACITORS
XCP sm outp cint
XCN sp outn cint

* BRANCHES
XRIN ap an sm sp p1 p1b p2 p2b vcm vss sw2r lu=14.36 wn=75.3 wp=37.6 wpark=1.3 $ Rin = R/2; gates from the sizing report, 0.8% of R1 at ss_cold
XR3 fp fn sm sp p1 p1b p2 p2b vcm vss sw2r lu=30 wn=37.7 wp=18.9 wpark=1.3 $ R1 = 14.25k for 21k effective at level 27
XRQ qp qn sm sp p1 p1b p2 p2b vcm vss sw2r lu=20.83 wn=53.3 wp=26.6 wpark=1.3 $ RQ = 0.707 R for Q = 0.707

* WIRING
* Summing nodes: 300 um of metal from three branches to the input pair, 0.1 fF/um.
* Outputs: 500 um to the other integrator and the RQ array, plus the MIM bottom plate.
CWSP sp vss 30f
CWSM sm vss 30f
CWOP outp vss 150f
CWON outn vss 150f
.ends
