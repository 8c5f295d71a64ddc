# Phase margin of 51 deg at ss_cold

## What was seen
In the first whole run, int1's differential loop had 51.1 deg of phase margin at ss_cold (unity gain at 360 MHz) and int2's 55.1 deg, against the 55 deg row. At tt both were near 70 deg. A larger Miller capacitor (2.0 pF) left the margin where it was, and a 30% stronger second stage lowered it to 40 deg.

## Cause
The nulling resistor was drawn 6.4 um long, from a length formula that left out the res_high_po head resistance. That is 1.75 kOhm, not the 1.48 kOhm the sizing asked for, with the res corner high on top at ss_cold. Above the zero the Miller capacitor is cut off by the resistor, so the loop gain flattened and crossed unity late.

## Fix
saltune/sizing.py now takes the kit's head resistance and length offset into account, which gives L = 5.2 um for 1.48 kOhm. With it the worst differential margin is 65.3 deg (ss_cold) and the lowest unity-gain frequency 110 MHz (int2, ff_hot). The CMFB sense resistors (L = 172) and the vcm divider (L = 381) were redrawn from the same formula.
