saltune input-referred noise at 100 kHz, phases held static
.include circuits/sw2r.spice
.include circuits/int1.spice
.include circuits/int2.spice
.include circuits/saltune_core.spice

* KLU gives wrong .noise results here, so the sparse solver is used.
.options sparse

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ibias 10u
RIB vdd ibias 1Meg

* PHASE HELD BY A STATIC DUTY
VDUTY dutys 0 {vdd}
RDUTY dutys duty 50

* FILTER
XDUT inp inn outp outn vcm duty ibias vdd 0 saltune_core
CLP outp 0 2p
CLN outn 0 2p

* SOURCE
* One side carries the differential signal, so the input source is one element.
VCMS cms 0 {vdd/2}
VD inp_s cms DC 0 AC 1
RSP inp_s inp 100
RSN cms inn 100

.control
* p1 held: every branch on R1
noise v(outp,outn) vd lin 1 100k 100k
let vn = inoise_spectrum
echo vn_p1 = $&vn
ac lin 1 100k 100k
let rin = real(1 / (-i(vd)))
echo rin_p1 = $&rin

* p2 held: every branch on R2
alter vduty dc = 0
noise v(outp,outn) vd lin 1 100k 100k
let vn = inoise_spectrum
echo vn_p0 = $&vn
ac lin 1 100k 100k
let rin = real(1 / (-i(vd)))
echo rin_p0 = $&rin
.endc
.end
