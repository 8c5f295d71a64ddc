saltune supply current of each block at mid code, clocks running, generator as kit-cell transistors
* The core is built from its blocks as saltune_core has them, with a 0 V
* source in each block's supply. Run it through signoff (make power-blocks),
* which supplies the models, the leaf cells, int2's extraction and the kit
* cells of the generator.
.include ../circuits/sw2r.spice
.include ../circuits/int1.spice
.include ../build/logic/duty_gen_cells.spice

* SUPPLY AND BLOCK SOURCES
VDD vdd 0 {vdd}
VSBIAS vdd vdd_bias 0
VSVCM vdd vdd_vcm 0
VSINT1 vdd vdd_int1 0
VSINT2 vdd vdd_int2 0
VSBUF vdd vdd_buf 0
VSNO vdd vdd_no 0
VSGEN vdd vdd_gen 0
* The bias current enters at the ibias pin, so its source is a block of its own.
VSPIN vdd vdd_pin 0
IB vdd_pin ibias 10u
RIB vdd_pin ibias 1Meg

* GENERATOR INPUTS
* 160 MHz through 50 Ohm with 0.2 ns edges, reset released at 20 ns, code 8
VCLK clks 0 PULSE(0 {vdd} 0 0.2n 0.2n 2.925n 6.25n)
RCLK clks clk 50
CCLK clk 0 5f
VRST rst_n 0 PWL(0 0 20n 0 20.2n {vdd})
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 {vdd}

* GENERATOR
XGEN clk rst_n code0 code1 code2 code3 duty vdd_gen 0 duty_gen_cells

* PHASES
XBUF duty 0 0 vdd_buf vdd_buf dutyb sky130_fd_sc_hd__buf_4
XNO dutyb p1 p1b p2 p2b vdd_no 0 nonoverlap

* REFERENCES
XB ibias vbn vdd_bias 0 bias
XV vcm vdd_vcm 0 vcm_ref

* INTEGRATORS
X1 inp inn outn outp bpp bpn bpp bpn p1 p1b p2 p2b vcm vbn vdd_int1 0 int1
X2 bpp bpn outp outn outp outn p1 p1b p2 p2b vcm vbn vdd_int2 0 int2

* WIRING
CWD dutyb 0 20f
CWOP outp 0 50f
CWON outn 0 50f

* INPUTS AT VCM AND LOADS
VSP inp_s 0 {vdd/2}
VSN inn_s 0 {vdd/2}
RSP inp_s inp 100
RSN inn_s inn 100
CLP outp 0 2p
CLN outn 0 2p

* Without the nodesets the operating point falls back to a transient one.
* Reset holds the duty low, so p2 is on.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(bpp)={vdd/2} v(bpn)={vdd/2}
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0

.csparam vsup={vdd}

.control
save i(vdd) i(vsbias) i(vsvcm) i(vsint1) i(vsint2) i(vsbuf) i(vsno) i(vsgen) i(vspin) v(p1)
tran 0.1n 1.0u
* four whole 100 ns periods after 0.6 us, as the power bench
meas tran i_total avg i(vdd) from=0.6u to=1.0u
meas tran i_bias avg i(vsbias) from=0.6u to=1.0u
meas tran i_vcm_ref avg i(vsvcm) from=0.6u to=1.0u
meas tran i_int1 avg i(vsint1) from=0.6u to=1.0u
meas tran i_int2 avg i(vsint2) from=0.6u to=1.0u
meas tran i_buf_4 avg i(vsbuf) from=0.6u to=1.0u
meas tran i_nonoverlap avg i(vsno) from=0.6u to=1.0u
meas tran i_generator avg i(vsgen) from=0.6u to=1.0u
meas tran i_ibias_pin avg i(vspin) from=0.6u to=1.0u
meas tran p1_rise when v(p1)={vsup/2} rise=7
meas tran p1_fall when v(p1)={vsup/2} fall=7
let total_mw = -i_total * vsup * 1000
let bias_mw = i_bias * vsup * 1000
let vcm_ref_mw = i_vcm_ref * vsup * 1000
let int1_mw = i_int1 * vsup * 1000
let int2_mw = i_int2 * vsup * 1000
let buf_4_mw = i_buf_4 * vsup * 1000
let nonoverlap_mw = i_nonoverlap * vsup * 1000
let generator_mw = i_generator * vsup * 1000
let ibias_pin_mw = i_ibias_pin * vsup * 1000
let sum_mw = bias_mw + vcm_ref_mw + int1_mw + int2_mw + buf_4_mw + nonoverlap_mw + generator_mw + ibias_pin_mw
let p1_width_ns = (p1_fall - p1_rise) * 1e9
echo total_mw = $&total_mw
echo sum_mw = $&sum_mw
echo int1_mw = $&int1_mw
echo int2_mw = $&int2_mw
echo vcm_ref_mw = $&vcm_ref_mw
echo bias_mw = $&bias_mw
echo ibias_pin_mw = $&ibias_pin_mw
echo nonoverlap_mw = $&nonoverlap_mw
echo buf_4_mw = $&buf_4_mw
echo generator_mw = $&generator_mw
echo p1_width_ns = $&p1_width_ns
.endc
.end
