# Setup miss of the routed generator at the slow corner

## What was seen
The first runs of the stock flow (duty_flow) ended with a negative setup slack at the slow corner. With the platform's adder mapping, the path from the slot counter through the count compare into odd_want was 0.06 ns short. With that mapping turned off, the worst path became the output, from the negedge register fall_half through the XOR and the port buffer to duty, and was 0.001 ns short against an output delay of 1.0 ns.

## Cause
The platform maps the slot increment and the compare onto chains of half adders (ha_4), which ripple slowly. On the output path, the clock tree's latency (0.59 ns) and dfrtn_1's clock-to-output time (0.85 ns at the slow corner) fill most of the half period, and the first output delay of 1.0 ns was a rough guess rather than buf_4's real delay.

## Fix
ADDER_MAP_FILE is emptied in logic/config.mk, so Yosys and ABC build the adders from plain gates. The output delay is set to 0.5 ns, which is buf_4's delay into its 20 fF line at the slow corner (about 0.3 ns) with some margin.
