nonoverlap: dead time, alignment and edges into twelve transmission gates per phase
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../circuits/tgate.spice
.include ../../circuits/nonoverlap.spice
.param vsup=1.8
.csparam vsup={vsup}
.temp 27
.option method=gear

* SUPPLIES
* Separate sources so the block current can be read apart from the buffer.
Vbuf vddbuf 0 {vsup}
Vblk vddblk 0 {vsup}
Vcm vcm 0 {vsup/2}

* DUTY INPUT
* 10 MHz at 27/64 (code 8) through 50 Ohm into the kit buffer that drives the block
Vduty src 0 pulse(0 {vsup} 5n 0.2n 0.2n 41.987n 100n)
Rsrc src bufin 50
Xbuf bufin 0 0 vddbuf vddbuf duty sky130_fd_sc_hd__buf_4

Xno duty p1 p1b p2 p2b vddblk 0 nonoverlap

* GATE LOADS
* Each phase drives 2 x 40, 2 x 28, 4 x 20 connecting gates and 4 x 2 parking gates.
.subckt phase_load g gb vcm
Xg1 a1 b1 g gb vcm tgate wn=75.3 wp=37.6
Xg2 a2 b2 g gb vcm tgate wn=75.3 wp=37.6
Xg3 a3 b3 g gb vcm tgate wn=53.3 wp=26.6
Xg4 a4 b4 g gb vcm tgate wn=53.3 wp=26.6
Xg5 a5 b5 g gb vcm tgate wn=37.7 wp=18.9
Xg6 a6 b6 g gb vcm tgate wn=37.7 wp=18.9
Xg7 a7 b7 g gb vcm tgate wn=37.7 wp=18.9
Xg8 a8 b8 g gb vcm tgate wn=37.7 wp=18.9
Xg9 a9 b9 g gb vcm tgate wn=1.3 wp=1.3
Xg10 a10 b10 g gb vcm tgate wn=1.3 wp=1.3
Xg11 a11 b11 g gb vcm tgate wn=1.3 wp=1.3
Xg12 a12 b12 g gb vcm tgate wn=1.3 wp=1.3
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
tran 20p 420n
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* dead times at the gate loads, both directions, third and fourth periods
meas tran dead_12a trig v(p1) val=vh fall=3 targ v(p2) val=vh rise=3
meas tran dead_21a trig v(p2) val=vh fall=3 targ v(p1) val=vh rise=3
meas tran dead_12b trig v(p1) val=vh fall=4 targ v(p2) val=vh rise=4
meas tran dead_21b trig v(p2) val=vh fall=4 targ v(p1) val=vh rise=4

* complement alignment, positive when the b net is late
meas tran skew_p1_rise trig v(p1) val=vh rise=4 targ v(p1b) val=vh fall=4
meas tran skew_p1_fall trig v(p1) val=vh fall=4 targ v(p1b) val=vh rise=4
meas tran skew_p2_rise trig v(p2) val=vh rise=4 targ v(p2b) val=vh fall=4
meas tran skew_p2_fall trig v(p2) val=vh fall=4 targ v(p2b) val=vh rise=4

* 10-90 % edges
meas tran tr_p1 trig v(p1) val=vlo rise=4 targ v(p1) val=vhi rise=4
meas tran tf_p1 trig v(p1) val=vhi fall=4 targ v(p1) val=vlo fall=4
meas tran tr_p1b trig v(p1b) val=vlo rise=4 targ v(p1b) val=vhi rise=4
meas tran tf_p1b trig v(p1b) val=vhi fall=4 targ v(p1b) val=vlo fall=4
meas tran tr_p2 trig v(p2) val=vlo rise=4 targ v(p2) val=vhi rise=4
meas tran tf_p2 trig v(p2) val=vhi fall=4 targ v(p2) val=vlo fall=4
meas tran tr_p2b trig v(p2b) val=vlo rise=4 targ v(p2b) val=vhi rise=4
meas tran tf_p2b trig v(p2b) val=vhi fall=4 targ v(p2b) val=vlo fall=4

* p1 high time against the buffer output, and block supply current
meas tran duty_high trig v(duty) val=vh rise=4 targ v(duty) val=vh fall=4
meas tran p1_high trig v(p1) val=vh rise=4 targ v(p1) val=vh fall=4
meas tran delay_rise trig v(duty) val=vh rise=4 targ v(p1) val=vh rise=4
meas tran delay_fall trig v(duty) val=vh fall=4 targ v(p1) val=vh fall=4
meas tran i_block avg vblk#branch from=105n to=405n
meas tran i_buffer avg vbuf#branch from=105n to=405n
let block_ua = -i_block*1e6
let buffer_ua = -i_buffer*1e6
print block_ua buffer_ua
.endc
.end
