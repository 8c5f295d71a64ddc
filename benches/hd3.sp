saltune HD3 at code 8 for a 0.2 V differential sine at 125 kHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/include/core.inc

* SETTINGS
* signoff gives vdd for each corner; these values serve a run by hand
.param vdd=1.8 code=8 reset_release=20n
.param amplitude=0.2 frequency=125k window_start=5u
.param stop_time={window_start+1/frequency}
.csparam frequency={frequency}
.csparam window_start={window_start}
.csparam stop_time={stop_time}

.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/generator_inputs.inc
.include $ROOT/benches/include/generator.inc
.model duty_gen d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/duty_gen.vvp"] delay=1.5n
.include $ROOT/benches/include/filter.inc

* SOURCES
* One period from window_start is read, so the start-up has died away.
VSP inp_s 0 SIN({vdd/2} {amplitude/2} {frequency})
VSN inn_s 0 SIN({vdd/2} {-amplitude/2} {frequency})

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
echo frequency = $&frequency > times.txt
echo window_start = $&window_start >> times.txt
echo stop_time = $&stop_time >> times.txt

* RUN STATISTICS
rusage all
.endc
.end
