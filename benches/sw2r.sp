saltune gate on-resistance of int1's branches against their R1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/include/core.inc

* SETTINGS
* signoff gives vdd for each corner; this value serves a run by hand
.param vdd=1.8

* Each branch's gate pair, on, carries 1 mV at vcm - 50 mV and at vcm + 50 mV.
* R1 is the branch's chain of four res_high_po units, 1 V across it. Gate
* widths and unit lengths are those of XRIN, XR3 and XRQ in circuits/int1.spice.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* RIN
VArinlo arinlo 0 {vdd/2-0.05+0.0005}
VBrinlo brinlo 0 {vdd/2-0.05-0.0005}
XGrinlo arinlo brinlo vdd 0 vcm tgate wn=75.3 wp=37.6
VArinhi arinhi 0 {vdd/2+0.05+0.0005}
VBrinhi brinhi 0 {vdd/2+0.05-0.0005}
XGrinhi arinhi brinhi vdd 0 vcm tgate wn=75.3 wp=37.6
VRrin rrin0 0 1
XRrin0 rrin0 rrin1 0 sky130_fd_pr__res_high_po W=2.85 L=14.36
XRrin1 rrin1 rrin2 0 sky130_fd_pr__res_high_po W=2.85 L=14.36
XRrin2 rrin2 rrin3 0 sky130_fd_pr__res_high_po W=2.85 L=14.36
XRrin3 rrin3 rrine 0 sky130_fd_pr__res_high_po W=2.85 L=14.36
VErin rrine 0 0

* R3
VAr3lo ar3lo 0 {vdd/2-0.05+0.0005}
VBr3lo br3lo 0 {vdd/2-0.05-0.0005}
XGr3lo ar3lo br3lo vdd 0 vcm tgate wn=37.7 wp=18.9
VAr3hi ar3hi 0 {vdd/2+0.05+0.0005}
VBr3hi br3hi 0 {vdd/2+0.05-0.0005}
XGr3hi ar3hi br3hi vdd 0 vcm tgate wn=37.7 wp=18.9
VRr3 rr30 0 1
XRr30 rr30 rr31 0 sky130_fd_pr__res_high_po W=2.85 L=30
XRr31 rr31 rr32 0 sky130_fd_pr__res_high_po W=2.85 L=30
XRr32 rr32 rr33 0 sky130_fd_pr__res_high_po W=2.85 L=30
XRr33 rr33 rr3e 0 sky130_fd_pr__res_high_po W=2.85 L=30
VEr3 rr3e 0 0

* RQ
VArqlo arqlo 0 {vdd/2-0.05+0.0005}
VBrqlo brqlo 0 {vdd/2-0.05-0.0005}
XGrqlo arqlo brqlo vdd 0 vcm tgate wn=53.3 wp=26.6
VArqhi arqhi 0 {vdd/2+0.05+0.0005}
VBrqhi brqhi 0 {vdd/2+0.05-0.0005}
XGrqhi arqhi brqhi vdd 0 vcm tgate wn=53.3 wp=26.6
VRrq rrq0 0 1
XRrq0 rrq0 rrq1 0 sky130_fd_pr__res_high_po W=2.85 L=20.83
XRrq1 rrq1 rrq2 0 sky130_fd_pr__res_high_po W=2.85 L=20.83
XRrq2 rrq2 rrq3 0 sky130_fd_pr__res_high_po W=2.85 L=20.83
XRrq3 rrq3 rrqe 0 sky130_fd_pr__res_high_po W=2.85 L=20.83
VErq rrqe 0 0

.control
op

* FIGURES
* The higher of the two Ron of each branch, in Ohm and in % of its R1
let ron_lo = 0.001 / abs(i(varinlo))
let ron_hi = 0.001 / abs(i(varinhi))
let ron_rin_ohm = (ron_lo + ron_hi + abs(ron_lo - ron_hi)) / 2
let ron_rin_pct_r1 = 100 * ron_rin_ohm * i(verin)
let ron_lo = 0.001 / abs(i(var3lo))
let ron_hi = 0.001 / abs(i(var3hi))
let ron_r3_ohm = (ron_lo + ron_hi + abs(ron_lo - ron_hi)) / 2
let ron_r3_pct_r1 = 100 * ron_r3_ohm * i(ver3)
let ron_lo = 0.001 / abs(i(varqlo))
let ron_hi = 0.001 / abs(i(varqhi))
let ron_rq_ohm = (ron_lo + ron_hi + abs(ron_lo - ron_hi)) / 2
let ron_rq_pct_r1 = 100 * ron_rq_ohm * i(verq)
let worst = (ron_rin_pct_r1 + ron_r3_pct_r1 + abs(ron_rin_pct_r1 - ron_r3_pct_r1)) / 2
let ron_pct_r1 = (worst + ron_rq_pct_r1 + abs(worst - ron_rq_pct_r1)) / 2
print ron_rin_ohm ron_rin_pct_r1 ron_r3_ohm ron_r3_pct_r1 ron_rq_ohm ron_rq_pct_r1 ron_pct_r1

* RUN STATISTICS
rusage all
.endc
.end
