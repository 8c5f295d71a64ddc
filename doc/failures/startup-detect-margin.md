# Start-up detect at its trip point under mismatch

## What was seen
In the mismatch runs of filter_step and restart (doc/mismatch.md), sample 1 holds int2's stup at 0.28 to 0.34 V in normal operation at tt, ss_cold and ff_hot, where the nominal runs hold it at 0.06 to 0.09 V. At ss_cold, samples 1 and 4 find no operating point by gmin or source stepping, so both benches reject them.

## Cause
The vcm-relative detect has far less margin than its sizing assumed. XSU1 is meant to copy a quarter of XD2's current (5 uA) against a 7.5 uA sink. In an operating point of the nominal tt deck, XSU1 delivers 6.32 uA, because it runs at 1.73 V of VDS against the diode's 0.65 V, and XSU2 sits in triode with stup at 73 mV. In sample 1, int2's CMFB carries 23.4 uA on its vcm side (20.4 uA nominal), because its op-amp's CMFB loads need 19.6 uA instead of 23.3 uA. XSU1 then delivers 7.29 uA, which is all that XSU2 sinks in saturation, and stup floats at 0.32 V. The pull-downs XMS1 and XMS2 are still off there, so the filter works, but the detect has no margin left in that draw.

The failed operating points at ss_cold come from the same node. With XSU1's drain moved from stup to vdd in a scratch copy of the cells, both samples converge at the first gmin stepping. The transient started from the fallback operating point shows normal operation in both.

These operating points were run with ngspice on copies of the decks that the mismatch run wrote (commit 70cb04a, schematic), with `op` in place of the transient and the duty held low. They are not part of any bench.

## Fix
Not made yet, because this step leaves the product circuits unchanged. The sink must again exceed XSU1's real copy by a margin that covers the CMFB's own imbalance under mismatch, for example a full bias unit for XSU2 or a copy device whose VDS matches XD2's. The fix must be checked with the same 4-sample runs at the three corners, and with the restart bench, so that stup still rises after a latch-up.
