# Crossings

The locked corners move the resistors and the MIM capacitors with the transistors (ss with res and cap high, ff with both low). Poly width, oxide and MIM dielectric are not tied to the FET corner in silicon, so we also run each block's shortest bench and the code range where the ranges cross:

| Corner | Transistors | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold (locked) | ss | -40 C | 1.7 V | high |
| ff_hot_lowv | ff | 85 C | 1.7 V | low |
| ss_passives_low | ss | 27 C | 1.8 V | low |
| ff_passives_high | ff | 27 C | 1.8 V | high |

The corners are defined in benches/crossings.toml, which includes signoff/saltune.toml and so judges the same rows. It sits outside signoff/, so CI never runs it. `make crossings` runs the benches sw2r, loop, startup, restart and code_range at the four corners, two at a time, and writes each bench's printout to build/records/crossings/BENCH.txt. A bench that fails or misses a row is printed and the next one still runs.

## Results

Run: `make crossings` at commit b81a419, with int2 extracted (capacitance only) and every other block as schematic, and the ramp bench carrying int1's real load (doc/int1_output.md). Every row was met at every crossing, so nothing had to be mended and no row was added.

| Bench | Figure | ss_cold | ff_hot_lowv | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|---|
| sw2r | gate Ron, % of R1 (gate_ron) | 0.707 | 0.575 | 0.666 | 0.318 | at most 1 |
| sw2r | worst G(n)/G(0) error, % (RQ, n = 31) | -1.93 | -3.18 | -2.83 | -1.90 | none |
| loop | pm_opamp, deg | 65.93 | 67.95 | 71.29 | 71.48 | at least 55 |
| loop | pm_cmfb, deg | 76.71 | 63.42 | 64.82 | 73.67 | at least 55 |
| loop | int1 tail VDS - VDSAT, V | 0.137 | 0.197 | 0.191 | 0.230 | none |
| loop | first-stage common mode, V | 0.914 | 1.285 | 1.119 | 1.297 | none |
| startup | settle_us | 1.019 | 0.999 | 0.981 | 1.011 | at most 10 |
| restart | recover_us | 0.160 | 0.372 | 0.179 | 0.480 | at most 5 |
| restart | highest stup during the hold, int1 and int2, V | 0.89, 0.88 | 0.91, 0.94 | 0.96, 0.93 | 0.95, 0.97 | none |
| code_range | code 0, kHz (range_low) | 256.46 | 429.32 | 432.59 | 254.72 | at most 440 |
| code_range | code 15, kHz (range_high) | 573.35 | 958.96 | 965.75 | 570.26 | at least 560 |
| code_range | largest step, % (code_step) | 6.08 | 6.06 | 6.15 | 6.13 | at most 7 |

Each code_range run took 695 to 781 s of CPU, each restart run 119 to 128 s and each startup run 100 to 107 s.

The same command at commit 2371af0, before int2 was extracted, with int2's interim wire estimate of 100 fF a side, the 30.6 um capacitor unit and the bare ramp bench, also met every row. Its worst figures were gate_ron 0.707% (ss_cold), pm_opamp 65.27 deg (ss_cold), pm_cmfb 70.04 deg (ff_hot_lowv), startup 1.022 us (ss_cold), restart 0.721 us (ff_passives_high), code 0 at 430.46 kHz (ss_passives_low), code 15 at 566.97 kHz (ff_passives_high) and a largest step of 6.15% (ff_passives_high).

## Notes

- code_range runs at 27 C, the trim condition of its rows, so of ff_hot_lowv only the transistors and the 1.7 V supply enter it.
- The range rows are set by the passives, not by the transistors. The worst code 0 is at ss_passives_low (432.59 kHz, 1.7% inside the limit) and the worst code 15 at ff_passives_high (570.26 kHz, 1.8% inside). The span from code 0 to code 15 stays between 2.232 and 2.239 at every crossing, so the 2.85 um units keep their span when the poly no longer follows the transistors (review finding 9).
- The G(n)/G(0) errors of int1's R3 and RQ branches grow to -3.2% at ff_hot_lowv. The gate resistance and int1's lower loop gain read as lost conductance when the branch spends most of the period on R1 (n = 31 and 32), and int1's real load, which the ramp bench now carries, lowers that loop gain further. The errors are part of the cutoffs that code_range measures, so they appear there as the step sizes above.
- pm_cmfb is lowest at ff_hot_lowv (63.42 deg), where int2's extracted common-mode loop sets it. Without the extraction it read 70.04 deg there.
- At ss_cold the first stages sit at 0.914 V with 0.137 V of VDS - VDSAT on int1's tail. The common-mode spikes of int1's outputs at the phase edges are recorded with their headroom in doc/int1_output.md.
