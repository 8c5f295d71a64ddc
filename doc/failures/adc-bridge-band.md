# Clock edges counted twice through the adc bridge

## What was seen
With in_low and in_high of the adc_bridge set a band apart around vdd/2, the slot counter ran at twice the clock rate.

## Cause
Each clock edge passes through the unknown state between the two thresholds, and Icarus takes the step out of unknown as a second rising edge.

## Fix
The bridges use one threshold, in_low = in_high = vdd/2.
