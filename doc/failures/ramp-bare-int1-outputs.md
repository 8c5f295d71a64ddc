# Ramp bench without int1's load

## What was seen
The ramp-slope bench drove int2's inputs and int1's RQ from sources, so int1's outputs carried none of the branches that they drive in saltune_core. With int2's R2 branch and int1's RQ placed on them, int1's rates R3 and RQ read 0.35% lower at level 0, 0.47 to 0.50% lower at code 8 and 0.59% lower at level 64, at tt (`signoff sim benches/records.toml ramp_load --corner tt`, commit 7b12853, schematic). int2's rate moved by at most 0.013%.

## Cause
The two branches load the second stage of int1's op-amp and lower its gain, which the ramp reads as lost conductance. The cutoff moved by at most 0.045%, because R3 and RQ fall together and their effects on f0 and Q cancel at Q = 0.707, so the error did not show in the code range.

## Fix
Every ramp run now places copies of int2's XR2 and int1's XRQ on int1's outputs, far ends at vcm, 15 fF on each resistor end, with a phase path of their own (commit aad9814). code_range at tt still meets its three rows (doc/int1_output.md).
