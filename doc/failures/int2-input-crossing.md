# Branch inputs shorted at the left edge

## What was seen
The first LVS of int2 with its vdd and vss rings reported that ports ap and an were shorted.

## Cause
ap and an left the cell on met2, which now belongs to the two rings, so both were moved to met3. The ap line then ran on met3 across the met3 vertical of an, which lies to the left of the ap vertical at the end of the resistor row.

## Fix
ap enters on met3 over the rings and drops to met2 just inside the vss ring, so it passes under the an vertical as before. an stays on met3 all the way. The resistor row moved 1 um to the right to make room for the via. LVS then matched.
