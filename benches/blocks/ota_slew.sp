ota_slew: output slew of one integrator op-amp driven through 15 pF input capacitors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.8

.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcm_ref.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vsupply}
vterm vterm 0 {vsupply/2}
ibias vdd ibias 10u
rbias vdd ibias 1meg
xbias ibias vbn vdd 0 bias
xvcm vcm vdd 0 vcm_ref

* STEP
* 1.2 V differential with a 1 ns edge through 15 pF asks the outputs for
* 0.6 V per side at once, so the edge is slew limited.
vip ip 0 pwl(0 {vsupply/2 - 0.3} 1u {vsupply/2 - 0.3} 1.001u {vsupply/2 + 0.3})
vin in 0 pwl(0 {vsupply/2 + 0.3} 1u {vsupply/2 + 0.3} 1.001u {vsupply/2 - 0.3})
rip ip ip1 100
rin in in1 100
xcip ip1 sp sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
xcin in1 sn sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6

* OP-AMP IN ITS ENVIRONMENT
xota sp sn outp outn cmc vbn vdd 0 stup ota
xcmfb outp outn vcm cmc vbn vdd 0 stup cmfb
xcfp outp sn sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
xcfn outn sp sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
rsp sp vterm 200k
rsn sn vterm 200k
csp sp 0 0.3p
csn sn 0 0.3p
rlp outp vterm 6k
rln outn vterm 6k
clp outp 0 2.5p
cln outn 0 2.5p

.control
set num_threads=1
tran 0.5n 1.5u
let vod = v(outp) - v(outn)
meas tran vod_start find vod at=0.99u
meas tran vod_end find vod at=1.4u
let low = vod_start + 0.2*(vod_end - vod_start)
let high = vod_start + 0.8*(vod_end - vod_start)
meas tran t_low when vod=low cross=1
meas tran t_high when vod=high cross=1
let slew_v_per_us = 0.6*(vod_end - vod_start)/(t_high - t_low)/2e6
print slew_v_per_us
.endc
.end
