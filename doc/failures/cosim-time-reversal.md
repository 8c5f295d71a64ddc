# Time reversal in the Icarus shim with a digital clock

## What was seen
With the 160 MHz clock from a d_osc oscillator in place of the analog pulse, the ramp evaluation at code 1 printed 31 lines "Error: time reversal (3.1349e-08->3.063569205e-08) in Icarus Shim VPI!" at tt, and the alias and restart runs printed dozens more. signoff and saltune/spice.py void a run on such a line. Code 8 and code 0 ran clean, so a single run at code 8 had not shown it.

## Cause
d_cosim advances Icarus only on an accepted time step and cannot take it back. When the generator's duty output changed at a time behind the end of the step (TIME minus the output time longer than d_cosim's 1 ps delay), d_cosim truncated the step to the output time. A retry of that step that fell further back then asked Icarus for a time earlier than its own. With the analog clock the 64 breakpoints a period kept every step near an edge short, so this did not happen. The reversals came from the outputs and not from the clock input: a clock inside the Verilog gave the same 31 lines.

## Fix
d_cosim's delay is 1.5 ns, longer than the 1 ns longest time step of every deck, so an output is always scheduled ahead of the analog time and no step is truncated. The oscillator runs 1.499 ns early, so the duty edges keep their times: at code 1 the third and tenth rising edges of the duty line fell at 225.1510 and 925.1510 ns with both versions, and the cutoff agreed within 0.003%. The same deck ran with no error line.
