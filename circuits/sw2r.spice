.subckt sw2r ap an bp bn e1p e1n e2p e2n p1 p1b p2 p2b vcm vss lu=30 wn=37.7 wp=18.9 wpark=1.3
* Each resistor is a chain of equal units, R1 four and R2 nine, so R2/R1 = 9/4
* holds in every branch and the units can sit in common centroid. Units are
* 2.85 um wide, the kit's standard width at or above 2 um. The resistor ends
* at the gates (e1p e1n e2p e2n) are ports, so the level above carries their
* wire loads.

* R1 P SIDE
XR1P1 ap r1p1 vss sky130_fd_pr__res_high_po W=2.85 L={lu} $ unit, lu sets the branch value
XR1P2 r1p1 r1p2 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR1P3 r1p2 r1p3 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR1P4 r1p3 e1p vss sky130_fd_pr__res_high_po W=2.85 L={lu}

* R1 N SIDE
XR1N1 an r1n1 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR1N2 r1n1 r1n2 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR1N3 r1n2 r1n3 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR1N4 r1n3 e1n vss sky130_fd_pr__res_high_po W=2.85 L={lu}

* R2 P SIDE
XR2P1 ap r2p1 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P2 r2p1 r2p2 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P3 r2p2 r2p3 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P4 r2p3 r2p4 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P5 r2p4 r2p5 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P6 r2p5 r2p6 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P7 r2p6 r2p7 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P8 r2p7 r2p8 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2P9 r2p8 e2p vss sky130_fd_pr__res_high_po W=2.85 L={lu}

* R2 N SIDE
XR2N1 an r2n1 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N2 r2n1 r2n2 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N3 r2n2 r2n3 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N4 r2n3 r2n4 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N5 r2n4 r2n5 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N6 r2n5 r2n6 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N7 r2n6 r2n7 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N8 r2n7 r2n8 vss sky130_fd_pr__res_high_po W=2.85 L={lu}
XR2N9 r2n8 e2n vss sky130_fd_pr__res_high_po W=2.85 L={lu}

* CONNECTING GATES
* The gates sit at the summing-node end, so they see no signal swing.
XG1P e1p bp p1 p1b vcm tgate wn={wn} wp={wp}
XG1N e1n bn p1 p1b vcm tgate wn={wn} wp={wp}
XG2P e2p bp p2 p2b vcm tgate wn={wn} wp={wp}
XG2N e2n bn p2 p2b vcm tgate wn={wn} wp={wp}

* PARKING GATES
* A free end would float to its source voltage and dump C(Vs - vcm) into the
* summing node at reconnection. Joining the p and n ends holds both at the
* source common mode, and the source sees the same load in both phases.
XK1 e1p e1n p2 p2b vcm tgate wn={wpark} wp={wpark}
XK2 e2p e2n p1 p1b vcm tgate wn={wpark} wp={wpark}
.ends
