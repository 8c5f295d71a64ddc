duty_gen through d_cosim into buf_4, nonoverlap and the phase loads at 160 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/tgate.spice
.include ../../circuits/nonoverlap.spice
.param vsup=1.8
.csparam vsup={vsup}
.temp 27
.option method=gear

* TRIM CODE
* code 8 (level 27) as one parameter per pin, so alterparam can move it
.param c0=0 c1=0 c2=0 c3=1

* SUPPLIES
Vbuf vddbuf 0 {vsup}
Vblk vddblk 0 {vsup}
Vcm vcm 0 {vsup/2}

* CLOCK
* A digital oscillator straight into d_cosim, with its edges where a pulse
* delayed by 1 ns with 0.2 ns ramps would cross vsup/2 (1.1 ns, then every
* 3.125 ns; init_phase = 360 x (1 - 4.225 / 6.25) deg). Low before 1.1 ns
* made no difference, since reset holds until 12 ns.
Vosc osc_control 0 0
Aosc osc_control clk_d clock_160m
.model clock_160m d_osc(cntl_array=[-1 1] freq_array=[160e6 160e6] duty_cycle=0.5 init_phase=116.64 rise_delay=1p fall_delay=1p)

* RESET AND CODE PINS
Vrst rst_n 0 pwl(0 0 12n 0 12.2n {vsup})
Vc0 code0 0 {c0*vsup}
Vc1 code1 0 {c1*vsup}
Vc2 code2 0 {c2*vsup}
Vc3 code3 0 {c3*vsup}

* LOGIC
* The bridges get 1 ps delays because their 1 ns default would shift every edge.
* The input bridge has one threshold: a band between in_low and in_high gives
* an unknown state on every edge, which Icarus counts as a second posedge.
* d_cosim fills a vector port from its most significant bit, so code3 comes first.
Ain [rst_n code0 code1 code2 code3] [rst_n_d code0_d code1_d code2_d code3_d] to_logic
.model to_logic adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p
Alogic [clk_d rst_n_d code3_d code2_d code1_d code0_d] [duty_d] duty_gen
.model duty_gen d_cosim simulation="ivlng" sim_args=["build/logic/duty_gen.vvp"]
Aout [duty_d] [duty_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vsup} t_rise=0.1n t_fall=0.1n

* PHASE PATH
Xbuf duty_a 0 0 vddbuf vddbuf duty sky130_fd_sc_hd__buf_4
Xno duty p1 p1b p2 p2b vddblk 0 nonoverlap

* GATE LOADS
* Each phase drives 2 x 40, 2 x 28, 4 x 20 connecting gates and 4 x 2 parking gates.
.subckt phase_load g gb vcm
Xg1 a1 b1 g gb vcm tgate wn=40 wp=40
Xg2 a2 b2 g gb vcm tgate wn=40 wp=40
Xg3 a3 b3 g gb vcm tgate wn=28 wp=28
Xg4 a4 b4 g gb vcm tgate wn=28 wp=28
Xg5 a5 b5 g gb vcm tgate wn=20 wp=20
Xg6 a6 b6 g gb vcm tgate wn=20 wp=20
Xg7 a7 b7 g gb vcm tgate wn=20 wp=20
Xg8 a8 b8 g gb vcm tgate wn=20 wp=20
Xg9 a9 b9 g gb vcm tgate wn=2 wp=2
Xg10 a10 b10 g gb vcm tgate wn=2 wp=2
Xg11 a11 b11 g gb vcm tgate wn=2 wp=2
Xg12 a12 b12 g gb vcm tgate wn=2 wp=2
Ra1 a1 vcm 1k
Rb1 b1 vcm 1k
Ra2 a2 vcm 1k
Rb2 b2 vcm 1k
Ra3 a3 vcm 1k
Rb3 b3 vcm 1k
Ra4 a4 vcm 1k
Rb4 b4 vcm 1k
Ra5 a5 vcm 1k
Rb5 b5 vcm 1k
Ra6 a6 vcm 1k
Rb6 b6 vcm 1k
Ra7 a7 vcm 1k
Rb7 b7 vcm 1k
Ra8 a8 vcm 1k
Rb8 b8 vcm 1k
Ra9 a9 vcm 1k
Rb9 b9 vcm 1k
Ra10 a10 vcm 1k
Rb10 b10 vcm 1k
Ra11 a11 vcm 1k
Rb11 b11 vcm 1k
Ra12 a12 vcm 1k
Rb12 b12 vcm 1k
.ends
Xload1 p1 p1b vcm phase_load
Xload2 p2 p2b vcm phase_load

.control
set num_threads=1
save duty p1 p1b p2 p2b vblk#branch vbuf#branch
tran 20p 520n
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* The first period starts at the first clock edge after reset (14.1 ns), so
* the pulses counted below are periods 2 to 5.
meas tran high_a trig v(p1) val=vh rise=2 targ v(p1) val=vh fall=2
meas tran high_b trig v(p1) val=vh rise=3 targ v(p1) val=vh fall=3
meas tran high_c trig v(p1) val=vh rise=4 targ v(p1) val=vh fall=4
meas tran high_d trig v(p1) val=vh rise=5 targ v(p1) val=vh fall=5
meas tran period_p1 trig v(p1) val=vh rise=2 targ v(p1) val=vh rise=4
let p1_high_ns = (high_a + high_b + high_c + high_d)/4*1e9
let ideal_high_ns = 27/64*100
let p1_high_error_ns = p1_high_ns - ideal_high_ns
let period_ns = period_p1/2*1e9
print p1_high_ns ideal_high_ns p1_high_error_ns period_ns
meas tran dh_a trig v(duty) val=vh rise=2 targ v(duty) val=vh fall=2
meas tran dh_b trig v(duty) val=vh rise=3 targ v(duty) val=vh fall=3
let duty_high_ns = (dh_a + dh_b)/2*1e9
print duty_high_ns

meas tran dead_12 trig v(p1) val=vh fall=4 targ v(p2) val=vh rise=4
meas tran dead_21 trig v(p2) val=vh fall=5 targ v(p1) val=vh rise=5
meas tran skew_p1_rise trig v(p1) val=vh rise=4 targ v(p1b) val=vh fall=4
meas tran skew_p1_fall trig v(p1) val=vh fall=4 targ v(p1b) val=vh rise=4
meas tran skew_p2_rise trig v(p2) val=vh rise=5 targ v(p2b) val=vh fall=5
meas tran skew_p2_fall trig v(p2) val=vh fall=5 targ v(p2b) val=vh rise=5
let dead_12_ns = dead_12*1e9
let dead_21_ns = dead_21*1e9
print dead_12_ns dead_21_ns

meas tran tr_p1 trig v(p1) val=vlo rise=4 targ v(p1) val=vhi rise=4
meas tran tf_p1 trig v(p1) val=vhi fall=4 targ v(p1) val=vlo fall=4
meas tran tr_p1b trig v(p1b) val=vlo rise=4 targ v(p1b) val=vhi rise=4
meas tran tf_p1b trig v(p1b) val=vhi fall=4 targ v(p1b) val=vlo fall=4
meas tran tr_p2 trig v(p2) val=vlo rise=5 targ v(p2) val=vhi rise=5
meas tran tf_p2 trig v(p2) val=vhi fall=5 targ v(p2) val=vlo fall=5

meas tran i_block avg vblk#branch from=114.1n to=514.1n
meas tran i_buffer avg vbuf#branch from=114.1n to=514.1n
let block_ua = -i_block*1e6
let buffer_ua = -i_buffer*1e6
print block_ua buffer_ua
.endc
.end
