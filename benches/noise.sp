saltune input-referred noise at 100 kHz, phases held static
.include circuits/sw2r.spice
.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/saltune_core.spice

* KLU gives wrong .noise results here, so the sparse solver is used.
.options sparse

* Each phase is held static, so this is an estimate: the op-amps' noise that
* the switching folds down from the harmonics of 10 MHz is not in it. The
* bench weights the two phases by the duty of the code's level.

* Two copies of the filter, one held in each phase, so that each operating
* point starts from its own nodeset. They share only the ideal supply.
VDD vdd 0 {vdd}
VCMS cms 0 {vdd/2}

* P1 HELD: EVERY BRANCH ON R1
IB1 vdd ibias1 10u
RIB1 vdd ibias1 1Meg
VDUTY1 duty1s 0 {vdd}
RDUTY1 duty1s duty1 50
X1 inp1 inn1 outp1 outn1 vcm1 duty1 ibias1 vdd 0 saltune_core
CLP1 outp1 0 2p
CLN1 outn1 0 2p
* One side carries the differential signal, so the input source is one element.
VD1 inp1s cms DC 0 AC 1
RSP1 inp1s inp1 100
RSN1 cms inn1 100

* P2 HELD: EVERY BRANCH ON R2
IB2 vdd ibias2 10u
RIB2 vdd ibias2 1Meg
VDUTY2 duty2s 0 0
RDUTY2 duty2s duty2 50
X2 inp2 inn2 outp2 outn2 vcm2 duty2 ibias2 vdd 0 saltune_core
CLP2 outp2 0 2p
CLN2 outn2 0 2p
VD2 inp2s cms DC 0 AC 1
RSP2 inp2s inp2 100
RSN2 cms inn2 100

* Without the nodesets the operating point falls back to a transient one.
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(x1.bpp)={vdd/2} v(x1.bpn)={vdd/2}
.nodeset v(x1.p1)={vdd} v(x1.p1b)=0 v(x1.p2)=0 v(x1.p2b)={vdd}
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(x2.bpp)={vdd/2} v(x2.bpn)={vdd/2}
.nodeset v(x2.p1)=0 v(x2.p1b)={vdd} v(x2.p2)={vdd} v(x2.p2b)=0

.control
noise v(outp1,outn1) vd1 lin 1 100k 100k
let vn = inoise_spectrum
echo vn_p1 = $&vn
noise v(outp2,outn2) vd2 lin 1 100k 100k
let vn = inoise_spectrum
echo vn_p0 = $&vn
ac lin 1 100k 100k
let rin = real(1 / (-i(vd1)))
echo rin_p1 = $&rin
let rin = real(1 / (-i(vd2)))
echo rin_p0 = $&rin
.endc
.end
