ota_loop: differential and CMFB loop gain, operating point and noise of one integrator op-amp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsupply=1.8

.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcm_ref.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vsupply}
vddb vddb 0 {vsupply}
vterm vterm 0 {vsupply/2}
ibias vddb ibias 10u
rbias vddb ibias 1meg noisy=0
xbias ibias vbn vddb 0 bias
xvcm vcm vddb 0 vcm_ref

* OP-AMP AND CMFB
* Zero-valued probes vtp/vtn in series with the outputs break every loop
* there: driven antisymmetrically they give the differential loop gain, driven
* together the common-mode loop gain (CMFB and the input pair's path through Cf).
xota gp sn aop aon cmc vbn vdd 0 stup ota
xcmfb outp outn vcm cmc vbn vdd 0 stup cmfb
vtp outp aop dc 0 ac 0
vtn outn aon dc 0 ac 0
itp 0 aop dc 0 ac 0
itn 0 aon dc 0 ac 0
vng gp sp dc 0 ac 0

* INTEGRATOR ENVIRONMENT
xcfp outp sn sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
xcfn outn sp sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6
rsp sp vterm 5k noisy=0
rsn sn vterm 5k noisy=0
csp sp 0 0.3p
csn sn 0 0.3p
rlp outp vterm 6k noisy=0
rln outn vterm 6k noisy=0
clp outp 0 2.5p
cln outn 0 2.5p

.control
set num_threads=1
save all @m.xota.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xota.xm3b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xms1.msky130_fd_pr__nfet_01v8[id]
op
let tail_margin = @m.xota.xm0.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vds = @m.xota.xm0.msky130_fd_pr__nfet_01v8[vds]
let first_cm = (v(xota.o1p) + v(xota.o1n))/2
let second_ua = 1e6*@m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let input_ua = 1e6*@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let cmfb_load_ua = 1e6*@m.xota.xm3b.msky130_fd_pr__pfet_01v8_lvt[id]
let supply_ua = -1e6*i(vdd)
let out_cm = (v(outp) + v(outn))/2
let out_diff_mv = 1e3*(v(outp) - v(outn))
let stup_v = v(stup)
let startup_na = 1e9*@m.xota.xms1.msky130_fd_pr__nfet_01v8[id]
print tail_vds tail_margin first_cm second_ua input_ua cmfb_load_ua supply_ua out_cm out_diff_mv stup_v startup_na v(vcm) v(vbn)

* DIFFERENTIAL LOOP
* The integrator's loop gain rises through 0 dB at low frequency, so the last crossing is taken.
alter vtp ac = 1
alter vtn ac = -1
ac dec 40 1e3 2e9
let v1 = (v(aop) - v(aon))/2
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 40 1e3 2e9
let i2 = (i(vtp) - i(vtn))/2
let tv = -ac1.v1/(ac1.v1 + 1)
let ti = -(i2 + 1)/i2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dm_unity_hz when loop_db=0 fall=last
meas ac dm_phase find loop_deg at=dm_unity_hz
meas ac dm_dc_db find loop_db at=1e3
meas ac dm_dc_deg find loop_deg at=1e3
let dm_pm_deg = 180 + dm_phase - 360*floor((dm_dc_deg + 180)/360)
print dm_pm_deg
alter itp ac = 0
alter itn ac = 0

* COMMON-MODE LOOP
alter vtp ac = 1
alter vtn ac = 1
ac dec 40 1e3 2e9
let v1 = (v(aop) + v(aon))/2
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = 1
ac dec 40 1e3 2e9
let i2 = (i(vtp) + i(vtn))/2
let tv = -ac3.v1/(ac3.v1 + 1)
let ti = -(i2 + 1)/i2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cm_unity_hz when loop_db=0 fall=last
meas ac cm_phase find loop_deg at=cm_unity_hz
meas ac cm_dc_db find loop_db at=1e3
meas ac cm_dc_deg find loop_deg at=1e3
let cm_pm_deg = 180 + cm_phase - 360*floor((cm_dc_deg + 180)/360)
print cm_pm_deg
alter itp ac = 0
alter itn ac = 0

* NOISE
* vng in series with the gate stands for the op-amp's own input source, so
* inoise is the differential input-referred noise of the op-amp and CMFB.
noise v(outp,outn) vng lin 3 90e3 110e3
setplot previous
let vn_100k_nv = 1e9*inoise_spectrum[1]
print vn_100k_nv
.endc
.end
