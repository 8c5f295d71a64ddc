* CLOCK
* 160 MHz through 50 Ohm with 0.2 ns edges, for a generator of kit cells
VCLK clks 0 PULSE(0 {vdd} 0 0.2n 0.2n 2.925n 6.25n)
RCLK clks clk 50
CCLK clk 0 5f
