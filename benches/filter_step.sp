saltune step response at code 8: step gain, offsets and start-up lines
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/include/core.inc

* SETTINGS
* signoff gives vdd for each corner; these values serve a run by hand
.param vdd=1.8 code=8 reset_release=20n
.param step=0.2 step_at=0.6u stop_time=3.6u
.csparam step_at={step_at}
.csparam stop_time={stop_time}

.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/generator_inputs.inc
.include $ROOT/benches/include/generator.inc
.model duty_gen d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/duty_gen.vvp"] delay=1.5n
.include $ROOT/benches/include/filter.inc

* SOURCES
* A differential step of 0.2 V around vcm with a 1 ns edge
VSP inp_s 0 PWL(0 {vdd/2} {step_at} {vdd/2} {step_at+1n} {vdd/2+step/2})
VSN inn_s 0 PWL(0 {vdd/2} {step_at} {vdd/2} {step_at+1n} {vdd/2-step/2})

.include $ROOT/benches/include/nodesets.inc

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(xdut.bpp) v(xdut.bpn) v(xdut.x1.stup) v(xdut.x2.stup)
tran 1n $&stop_time

* WAVEFORMS FOR THE POST SCRIPT
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let cmout = (v(outp) + v(outn)) / 2 - v(vcm)
let cmbp = (v(xdut.bpp) + v(xdut.bpn)) / 2 - v(vcm)
let dbp = v(xdut.bpp) - v(xdut.bpn)
let stup1 = v(xdut.x1.stup)
let stup2 = v(xdut.x2.stup)
wrdata filter.txt vin vout cmout cmbp dbp stup1 stup2
echo step_at = $&step_at > times.txt
echo stop_time = $&stop_time >> times.txt

* RUN STATISTICS
rusage all
.endc
.end
