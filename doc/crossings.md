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

Run: `make crossings` at commit 2371af0, schematic (int2 not yet extracted, with its interim wire estimate of 100 fF a side). Every row was met at every crossing, so nothing had to be mended and no row was added.

| Bench | Figure | ss_cold | ff_hot_lowv | ss_passives_low | ff_passives_high | Row |
|---|---|---|---|---|---|---|
| sw2r | gate Ron, % of R1 (gate_ron) | 0.707 | 0.575 | 0.666 | 0.318 | at most 1 |
| sw2r | worst G(n)/G(0) error, % (RQ, n = 31) | -1.75 | -2.64 | -2.45 | -1.69 | none |
| loop | pm_opamp, deg | 65.27 | 71.20 | 74.27 | 72.55 | at least 55 |
| loop | pm_cmfb, deg | 81.84 | 70.04 | 71.85 | 79.14 | at least 55 |
| loop | int1 tail VDS - VDSAT, V | 0.137 | 0.197 | 0.192 | 0.230 | none |
| loop | first-stage common mode, V | 0.914 | 1.285 | 1.119 | 1.297 | none |
| startup | settle_us | 1.022 | 0.981 | 0.989 | 1.009 | at most 10 |
| restart | recover_us | 0.154 | 0.463 | 0.249 | 0.721 | at most 5 |
| code_range | code 0, kHz (range_low) | 254.98 | 427.18 | 430.46 | 253.24 | at most 440 |
| code_range | code 15, kHz (range_high) | 570.12 | 954.26 | 961.17 | 566.97 | at least 560 |
| code_range | largest step, % (code_step) | 6.14 | 6.11 | 6.13 | 6.15 | at most 7 |

Each code_range run took 268 to 276 s of CPU, each restart run 62 to 70 s and each startup run 53 to 58 s.

## Notes

- code_range runs at 27 C, the trim condition of its rows, so of ff_hot_lowv only the transistors and the 1.7 V supply enter it.
- The range rows are set by the passives, not by the transistors. The worst code 0 is at ss_passives_low (430.46 kHz, 2.2% inside the limit) and the worst code 15 at ff_passives_high (566.97 kHz, 1.2% inside). The span from code 0 to code 15 stays between 2.233 and 2.239 at every crossing, so the 2.85 um units keep their span when the poly no longer follows the transistors (review finding 9).
- The G(n)/G(0) errors of int1's R3 and RQ branches grow to -2.6% at ff_hot_lowv, as at the locked corners, because the gate resistance and int1's lower loop gain read as lost conductance when the branch spends most of the period on R1 (n = 31 and 32). They are part of the cutoffs that code_range measures, so they appear there as the step sizes above.
- At ss_cold the first stages sit at 0.914 V with 0.137 V of VDS - VDSAT on int1's tail. The common-mode spikes of int1's outputs at the phase edges are recorded with their headroom in doc/int1_output.md.
