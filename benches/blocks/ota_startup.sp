ota_startup: recovery of one integrator after its source common mode sits at 0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.temp -40
.param vsupply=1.7

.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcm_ref.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vsupply}
ibias vdd ibias 10u
rbias vdd ibias 1meg
xbias ibias vbn vdd 0 bias
xvcm vcm vdd 0 vcm_ref

* SOURCE
* Common mode held at 0 V for 2 us, then released to vdd/2 with a 1 ns edge.
vsrc src 0 pwl(0 0 2u 0 2.001u {vsupply/2})

* INTEGRATOR WITH START-UP
xota sp sn outp outn cmc vbn vdd 0 stup ota
xcmfb outp outn vcm cmc vbn vdd 0 stup cmfb
xcfp outp sn sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
xcfn outn sp sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
rsp src sp 5k
rsn src sn 5k
rfp outp sn 6k
rfn outn sp 6k
csp sp 0 0.3p
csn sn 0 0.3p
clp outp 0 2.5p
cln outn 0 2.5p

* SAME INTEGRATOR, START-UP PULL-DOWN GROUNDED
* Shows the latch that the pull-down removes.
xota2 sp2 sn2 outp2 outn2 cmc2 vbn vdd 0 0 ota
xcmfb2 outp2 outn2 vcm cmc2 vbn vdd 0 stup2 cmfb
xcfp2 outp2 sn2 sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
xcfn2 outn2 sp2 sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
rsp2 src sp2 5k
rsn2 src sn2 5k
rfp2 outp2 sn2 6k
rfn2 outn2 sp2 6k
csp2 sp2 0 0.3p
csn2 sn2 0 0.3p
clp2 outp2 0 2.5p
cln2 outn2 0 2.5p

.control
set num_threads=1
tran 2n 12u
let error = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))
let error2 = max(abs(v(outp2) - v(vcm)), abs(v(outn2) - v(vcm)))
meas tran out_cm_held find v(outp) at=1.9u
meas tran sum_cm_held find v(sp) at=1.9u
meas tran settle_at when error=0.01 fall=last
let recovery_us = (settle_at - 2u)*1e6
print recovery_us
meas tran out_cm_end find v(outp) at=12u
meas tran out_cm_end_without find v(outp2) at=12u
meas tran sum_cm_end_without find v(sp2) at=12u
meas tran error_end_without find error2 at=12u
.endc
.end
