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
XRIN ap an sm sp rine1p rine1n rine2p rine2n p1 p1b p2 p2b vcm vss sw2r lu=14.36 wn=75.3 wp=37.6 wpark=1.3 $ Rin = R/2; gates from the sizing report, 0.8% of R1 at ss_cold
XR3 fp fn sm sp r3e1p r3e1n r3e2p r3e2n p1 p1b p2 p2b vcm vss sw2r lu=30 wn=37.7 wp=18.9 wpark=1.3 $ R1 = 14.25k for 21k effective at level 27
XRQ qp qn sm sp rqe1p rqe1n rqe2p rqe2n p1 p1b p2 p2b vcm vss sw2r lu=20.83 wn=53.3 wp=26.6 wpark=1.3 $ RQ = 0.707 R for Q = 0.707

* WIRING
* Resistor ends: about 150 um of metal from each array to its gates.
CWRINE1P rine1p vss 15f
CWRINE1N rine1n vss 15f
CWRINE2P rine2p vss 15f
CWRINE2N rine2n vss 15f
CWR3E1P r3e1p vss 15f
CWR3E1N r3e1n vss 15f
CWR3E2P r3e2p vss 15f
CWR3E2N r3e2n vss 15f
CWRQE1P rqe1p vss 15f
CWRQE1N rqe1n vss 15f
CWRQE2P rqe2p vss 15f
CWRQE2N rqe2n vss 15f
* Summing nodes: 300 um of metal from three branches to the input pair, 0.1 fF/um.
* Outputs: 500 um to the other integrator and the RQ array, plus the MIM bottom plate.
CWSP sp vss 30f
CWSM sm vss 30f
CWOP outp vss 150f
CWON outn vss 150f
.ends
