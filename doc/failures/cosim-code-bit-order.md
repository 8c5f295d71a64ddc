# Trim code bits reversed in co-simulation

## What was seen
With code 8 on the pins, p1 was high for 3 and 6 ns in alternate periods, which is level 3 (code 1), not level 27.

## Cause
d_cosim fills a vector port of the Icarus module from its most significant bit, so the bridge order code0, code1, code2, code3 drove code[3] from code0.

## Fix
The benches list code3 first on the bridge and the d_cosim instance (saltune/fixture.py). The gate-level netlist for the power bench takes the bits by name and is not affected.
