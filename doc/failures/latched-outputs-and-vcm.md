# Latched outputs pull vcm down

## What was seen
The first whole-filter runs at tt found an operating point with every integrator output near 0 V. The summing nodes sat at 0.41 V, the first-stage outputs at 1.79 V, and vcm at 0.55 to 0.57 V instead of 0.90 V. The filter passed no signal (filter_step read 0.5 mV out for 0.2 V in).

## Cause
The gate bodies are tied to vcm. With the outputs at ground, the free ends of the branch resistors sit near ground too, so the NMOS body junctions of the transmission gates are forward biased from vcm. The 5 uA divider cannot hold vcm against them. The op-amp's start-up detect compared the output common mode with vcm, so with vcm collapsed it saw too small a difference and stayed off. The pull-down it drives (nfet_01v8 W=2 L=0.5) also sank only 44 uA against the 47 uA of the fixed first-stage loads.

## Fix
- A second detect in cmfb trips when the output common mode falls below an lvt threshold, independent of vcm (XSA1 to XSA5). It adds 5 uA per CMFB.
- The pull-downs in ota are W=8, so they outrun the fixed loads with stup at 0.9 V.

After the fix the operating point is at vcm (0.900 V, outputs 0.901 V) and filter_step reads 5.99 dB at tt. The restart bench holds the inputs at 0 V for 2 us and recovers in 0.16 to 0.52 us at the three corners. With the pull-down gates tied to ground in a copy of the design, the same bench at ss_cold ends with the output common mode still 674 mV below vcm.
