* GENERATOR INPUTS
* 160 MHz clock through 50 Ohm with 0.2 ns edges, reset released at
* reset_release, and the code pins from the parameter code
VCLK clks 0 PULSE(0 {vdd} 0 0.2n 0.2n 2.925n 6.25n)
RCLK clks clk 50
CCLK clk 0 5f
VRST rst_n 0 PWL(0 0 {reset_release} 0 {reset_release+0.2n} {vdd})
VC0 code0 0 {vdd*(code-2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
