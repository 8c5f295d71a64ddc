saltune start-up at code 8 from a supply ramp: settling time
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/include/core.inc

* SETTINGS
* signoff gives vdd for each corner; these values serve a run by hand
.param vdd=1.8 code=8
.param ramp_start=0.1u ramp_stop=1.1u stop_time=8u
.param reset_release={ramp_stop+0.1u}
.csparam ramp_start={ramp_start}
.csparam stop_time={stop_time}

* SUPPLY RAMP
* Supply, bias current and inputs rise together; the generator keeps its own
* supply, and no nodeset helps the operating point.
VDD vdd 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd})
IB vdd ibias PWL(0 0 {ramp_start} 0 {ramp_stop} 10u)
RIB vdd ibias 1Meg

.include $ROOT/benches/include/generator_inputs.inc
.include $ROOT/benches/include/generator.inc
.model duty_gen d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/duty_gen.vvp"] delay=1.5n
.include $ROOT/benches/include/filter.inc

* SOURCES
VSP inp_s 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd/2})
VSN inn_s 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd/2})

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
echo ramp_start = $&ramp_start > times.txt
echo stop_time = $&stop_time >> times.txt

* RUN STATISTICS
rusage all
.endc
.end
