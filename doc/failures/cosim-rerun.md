# Icarus cannot run twice in one ngspice process

## What was seen
A deck that ran `tran`, then `alterparam` and `reset`, then `tran` again gave the right duty only on the first run. On the second, Icarus printed that the VVP simulation had already run and cannot be reused, and the duty stayed at 0. A third run hung.

## Cause
The Icarus image behind d_cosim is loaded once per process and does not restart.

## Fix
Every ramp evaluation of the trim search and of the code range runs in its own ngspice process (saltune/rampslope.py). Changing the code pins by PWL during one run also works, with the new code taken at the next period start.
