saltune supply power at code 8 with the generator as the kit's transistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/include/core.inc
* The generator's gate netlist, written by make logic
.include $ROOT/build/logic/duty_gen_cells.spice

* SETTINGS
* signoff gives vdd for each corner; these values serve a run by hand
.param vdd=1.8 code=8 reset_release=20n

* SUPPLIES
* The generator has a supply of its own (vddl), so its share is read apart.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IB vdd ibias 10u
RIB vdd ibias 1Meg

.include $ROOT/benches/include/clock.inc
.include $ROOT/benches/include/generator_inputs.inc
XGEN clk rst_n code0 code1 code2 code3 duty vddl 0 duty_gen_cells

* FILTER
* Inputs held at vcm
XDUT inp inn outp outn vcm duty ibias vdd 0 saltune_core
RSP inp_s inp 100
RSN inn_s inn 100
CLP outp 0 2p
CLN outn 0 2p
VSP inp_s 0 {vdd/2}
VSN inn_s 0 {vdd/2}

.include $ROOT/benches/include/nodesets.inc

.control
tran 0.1n 1u
let supply = mean(v(vdd))
let half = supply / 2
meas tran analog_a avg i(vdd) from=0.6u to=1u
meas tran logic_a avg i(vddl) from=0.6u to=1u
meas tran duty_high when v(xdut.p1)=$&half rise=7
meas tran duty_low when v(xdut.p1)=$&half fall=7

* FIGURES
let analog_mw = -analog_a * supply * 1e3
let logic_mw = -logic_a * supply * 1e3
let power_mw = analog_mw + logic_mw
let p1_width_ns = (duty_low - duty_high) * 1e9
print power_mw analog_mw logic_mw p1_width_ns

* RUN STATISTICS
rusage all
.endc
.end
