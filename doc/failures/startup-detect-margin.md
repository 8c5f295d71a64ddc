# Start-up detect at its trip point under mismatch

## What was seen
In the mismatch runs of filter_step and restart (doc/mismatch.md), sample 1 holds int2's stup at 0.28 to 0.34 V in normal operation at tt, ss_cold and ff_hot, where the nominal runs hold it at 0.06 to 0.09 V. At ss_cold, samples 1 and 4 find no operating point by gmin or source stepping, so both benches reject them.

## Cause
The vcm-relative detect has far less margin than its sizing assumed. XSU1 is meant to copy a quarter of XD2's current (5 uA) against a 7.5 uA sink. In an operating point of the nominal tt deck, XSU1 delivers 6.32 uA, because it runs at 1.73 V of VDS against the diode's 0.65 V, and XSU2 sits in triode with stup at 73 mV. In sample 1, int2's CMFB carries 23.4 uA on its vcm side (20.4 uA nominal), because its op-amp's CMFB loads need 19.6 uA instead of 23.3 uA. XSU1 then delivers 7.29 uA, which is all that XSU2 sinks in saturation, and stup floats at 0.32 V. The pull-downs XMS1 and XMS2 are still off there, so the filter works, but the detect has no margin left in that draw.

The failed operating points at ss_cold come from the same node. With XSU1's drain moved from stup to vdd in a scratch copy of the cells, both samples converge at the first gmin stepping. The transient started from the fallback operating point shows normal operation in both.

These operating points were run with ngspice on copies of the decks that the mismatch run wrote (commit 70cb04a, schematic), with `op` in place of the transient and the duty held low. They are not part of any bench.

## Fix
Not made. The copy has to stay below the sink in normal operation under mismatch, but at ss_cold it must nearly match the sink after a latch-up, and the two requirements leave no room for a change of size.

We measured the currents in copies of the restart decks that `signoff sim benches/records.toml restart --corner tt,ss_cold,ff_hot --samples 4 -j 4 --out build/op/base` wrote at commit 11437e8 (schematic). The copies save the device currents of each CMFB, the nominal decks have the mismatch switch off, and the trial sizes were set in the copy of the cells. Normal operation is the mean over 0.35 to 0.5 us and the hold the mean over 2.3 to 2.5 us, with the inputs at 0 V. These runs are not part of any bench. int2's figures with today's sizes, currents in uA:

| Corner | Sample | Normal: vcm side (XD2) | Normal: XSU1 | Normal: stup (V) | Hold: vcm side | Hold: XSU1 | Hold: XSU2 | Hold: XSA5 |
|---|---|---|---|---|---|---|---|---|
| tt | none | 20.3 | 6.29 | 0.072 | 13.4 | 4.15 | 7.48 | 3.81 |
| tt | 1 | 23.3 | 7.26 | 0.308 | 12.2 | 4.05 | 7.26 | 1.99 |
| tt | 4 | 21.9 | 7.07 | 0.102 | 12.9 | 4.27 | 7.70 | 2.92 |
| ss_cold | none | 19.3 | 5.83 | 0.057 | 28.3 | 7.54 | 8.14 | 0.75 |
| ss_cold | 1 | 22.8 | 6.97 | 0.329 | 26.3 | 7.50 | 7.61 | 0.10 |
| ss_cold | 4 | 21.1 | 6.74 | 0.088 | 28.6 | 8.11 | 8.29 | 0.20 |
| ff_hot | none | 20.8 | 6.58 | 0.083 | 4.9 | 1.72 | 4.44 | 4.54 |
| ff_hot | 1 | 23.5 | 7.47 | 0.278 | 3.1 | 1.29 | 4.36 | 3.10 |
| ff_hot | 4 | 22.3 | 7.28 | 0.110 | 3.1 | 1.28 | 4.23 | 2.40 |

The ss_cold samples 1 and 4 needed the transient fallback for their operating point here as well.

- In normal operation XSU1 copies 0.30 to 0.33 of the vcm side, against 0.25 by its width. In sample 1 that is all that XSU2 sinks, so the normal margin is nil.
- At tt and ff_hot the hold leaves 3 to 13 uA on the vcm side, XSU1 stays far below the sink, and the absolute detect lifts stup (0.94 to 1.06 V at its peak).
- At ss_cold the hold puts 26 to 29 uA on the vcm side. XSU1 then comes within 0.1 to 0.6 uA of the sink and the follower XSA5 adds the rest, with stup at 0.70 V on average and up to 0.89 V. The follower alone is not enough there: the latched runs below hold stup at 0.78 to 0.81 V and never leave the latched state, so at -40 C the pull-downs are barely stronger than the latch.

Every smaller ratio of copy to sink that we tried leaves ss_cold latched after the hold, with XD1 at 0 uA and stup at 0.78 to 0.81 V until the end of the run. With the larger sinks and with W=3, some samples settle into that state at the operating point already (sample 1, and sample 4 where it was run).

| XSU1 W | XSU2 W | ss_cold samples latched after the hold | Run to |
|---|---|---|---|
| 5 (today) | 7.5 | none of nominal and 1 to 4 | 8.5 us |
| 4.5 | 7.5 | 2 | 8.5 us |
| 4 | 7.5 | 2 and 3 | 8.5 us |
| 3 | 7.5 | nominal, 1 and 4 (all that were run) | 3.3 us |
| 4 | 8.75 | nominal, 1 and 4 (all that were run) | 3.3 us |
| 5 | 10 | nominal and 1 (all that were run) | 3.3 us |
| 4 | 10 | nominal and 1 (all that were run) | 3.3 us |

A 10% smaller copy already loses a sample at ss_cold, while the normal state of sample 1 needs about 20% less copy to bring its stup back below 0.1 V (0.073 to 0.088 V with XSU1 at W=4). A copy whose VDS follows XD2's would not help either. It brings the ratio to 0.25 in both states, and in the hold at ss_cold, where the ratio is now 0.27 to 0.29, that is a cut of 6 to 12%, in the range where W=4.5 already lost a sample. The smaller copies do not cure the failed operating points of samples 1 and 4 at ss_cold, which still need the transient fallback with XSU1 at W=4 and W=4.5.

The margin has to come from the pull-downs instead. In the same scratch runs, run to 8.5 us, we set XSU1 to W=4 and made XMS1 and XMS2 either twice as wide (W=16) or lvt, at the three corners with no mismatch and with samples 1 to 4. Every run returned to normal operation after the hold, including ss_cold samples 2 and 3, which stay latched with W=4 alone. In normal operation int2's stup peaked at 0.037 to 0.089 V with the wide pull-downs and 0.030 to 0.074 V with the lvt ones. With the wide pull-downs, ss_cold samples 1 and 4 still needed the transient fallback for their operating point. With the lvt ones they did not, but that result is weaker than it looks. The other devices' currents in those runs differ from the same samples' with the standard nfet (XD1 of int2 at 19.2 uA against 18.1 uA in sample 1 at tt), so a change of model moves the draws and those samples are not the same ones.

Either change acts on the op-amp's first-stage outputs, so it needs the op-amp's loop, the pull-downs' leakage at ff_hot and int2's layout checked before it can be taken. Until then the sizes stay as they are, and the two ss_cold samples stay recorded as misses in doc/mismatch.md.

With int2 extracted, as signoff/saltune.toml gives it, the unchanged detect still works after a latch-up. `signoff sim signoff/saltune.toml restart --corner tt,ss_cold,ff_hot -j 3` at commit 7d6f618 (circuits as at 11437e8) met the restart row with 0.38, 0.17 and 0.55 us. The hold peaks of stup were 0.955, 0.893 and 1.029 V for int1 and 0.975, 0.876 and 1.046 V for int2, and in normal operation stup stayed at or below 0.086 V. `signoff sim signoff/saltune.toml startup --corner ss_cold` at the same commit settled in 1.02 us. These runs have no mismatch.
