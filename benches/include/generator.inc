* CLOCK
* Only the generator's RTL takes the clock, so it stays digital: an analog
* clock through a bridge puts a breakpoint at each of its corners. The deck's
* d_cosim model delays the generator's outputs by 1.5 ns, longer than any time
* step, because an output that lands behind the analog solution truncates the
* step and d_cosim cannot take a step back. The clock runs 1.499 ns early in
* exchange, so the duty edges keep the times of the analog clock, whose ramps
* crossed vdd/2 0.1 ns after each slot start, plus the old 1 ps
* (init_phase = 180 + 360 x 1.399 / 6.25 deg).
VOSC osc_control 0 0
AOSC osc_control clk_d clock_160m
.model clock_160m d_osc(cntl_array=[-1 1] freq_array=[160e6 160e6] duty_cycle=0.5 init_phase=260.5824 rise_delay=1p fall_delay=1p)

* DUTY GENERATOR
* The deck names the model duty_gen, the compiled RTL in d_cosim with a delay of
* 1.5 ns. Icarus takes a vector port most significant bit first, and the
* bridges get 1 ps delays in place of their 1 ns default.
AIN [rst_n code3 code2 code1 code0] [rst_d c3_d c2_d c1_d c0_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
AGEN [clk_d rst_d c3_d c2_d c1_d c0_d] [duty_d] duty_gen
AOUT [duty_d] [duty] dac_out
* The generator's output is unknown until its first clock edge, so the
* operating point takes it as low, the level that reset holds.
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)
