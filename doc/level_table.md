# Code-to-level table

The duty generator maps each 4-bit trim code to one of 65 duty levels (rtl/duty_gen.sv, function code_level). Level L puts L/64 of the period on R1, and an odd level alternates its two neighbouring half-slot counts in successive periods. The table is

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Level | 0 | 3 | 6 | 9 | 12 | 15 | 19 | 23 | 27 | 31 | 36 | 41 | 46 | 52 | 58 | 64 |

It differs from the first table (0 3 6 9 12 15 19 23 27 31 36 41 46 51 57 63) only at codes 13 to 15. Code 15 now holds every branch on R1 for the whole period, so it does not switch.

## How it is derived

The table comes from measured cutoffs, not from the ideal conductance law:

- `make levels` runs the bench level_cutoffs of benches/records.toml at tt, ss_cold and ff_hot, always at 27 C and 1.8 V (the trim condition). It takes the ramp-slope cutoff (saltune/rampslope.py) at the even levels 0, 8, 16, ..., 64 from a pulse duty of 0, 4, 8, ..., 32 half slots in place of the generator, and the generator itself at codes 1, 8 and 15.
- `python -m saltune.levels` interpolates each corner's cutoffs linearly in level (the conductance is linear in the duty) and runs `levels.derive_table`. Code 0 must stay 1.5% below 440 kHz and code 15 1.5% above 560 kHz at every corner, and code 8 must sit within 2% below 500 kHz at tt. Of the tables that meet this, the one with the smallest worst step over the three corners is kept, and of those the one with the most even steps.
- `make levels LEVELS_WRITE=1` writes the table into the RTL through `levels.write_sv_table`. rtl/duty_gen_tb.sv carries its own copy of the table, which must be changed by hand.

The generator runs check the interpolation at the levels that the table really uses, odd ones included.

## Input

Record of `make levels` at commit cb7ee36, schematic (transistor level with estimated wire loads), 27 C and 1.8 V at every corner. Cutoff in kHz.

| Level | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 64 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 324.16 | 373.57 | 423.67 | 473.77 | 523.87 | 573.98 | 624.08 | 674.19 | 724.99 |
| ss_cold | 255.12 | 294.14 | 333.60 | 373.06 | 412.52 | 451.98 | 491.43 | 530.90 | 570.80 |
| ff_hot | 427.35 | 492.29 | 558.28 | 624.21 | 690.18 | 756.14 | 822.11 | 888.07 | 955.05 |

The span from level 0 to level 64 is 2.2365 at tt, 2.2374 at ss_cold and 2.2348 at ff_hot, against the 2.17 that both range rows need without margin.

The generator against the interpolated level, in the same run:

| Corner | Code 1 (level 3) | Code 8 (level 27) | Code 15 (level 64) |
|---|---|---|---|
| tt | 342.53 kHz, -0.05% | 492.67 kHz, +0.02% | 724.99 kHz, 0.00% |
| ss_cold | 269.50 kHz, -0.10% | 387.65 kHz, -0.05% | 570.80 kHz, 0.00% |
| ff_hot | 451.42 kHz, -0.06% | 649.12 kHz, +0.03% | 955.05 kHz, 0.00% |

## Output

Predicted cutoff of each code in kHz, from the interpolated levels:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Worst step |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 324.2 | 342.7 | 361.2 | 379.8 | 398.6 | 417.4 | 442.5 | 467.5 | 492.6 | 517.6 | 548.9 | 580.2 | 611.6 | 649.1 | 686.9 | 725.0 | 6.15% |
| ss_cold | 255.1 | 269.8 | 284.4 | 299.1 | 313.9 | 328.7 | 348.4 | 368.1 | 387.9 | 407.6 | 432.2 | 456.9 | 481.6 | 511.2 | 540.9 | 570.8 | 6.15% |
| ff_hot | 427.3 | 451.7 | 476.1 | 500.5 | 525.3 | 550.0 | 583.0 | 616.0 | 649.0 | 681.9 | 723.2 | 764.4 | 805.6 | 855.1 | 904.8 | 955.1 | 6.14% |

- range_low: 2.88% of margin at ff_hot (427.35 kHz at code 0).
- range_high: 1.93% of margin at ss_cold (570.80 kHz at code 15).
- code 8 at tt: 492.6 kHz, 1.5% below 500 kHz.

Both margins are set by the ends of the span alone, because code 0 must be level 0 and code 15 level 64: level 1 at ff_hot gives 1.0% of margin and level 63 at ss_cold 1.0%. The two margins are unequal because the absolute cutoff sits about 0.5% low against the centre of the window. Lowering every loop resistor by 0.47% would give 2.41% on both rows. The table cannot move that balance, since it has no level beyond either end.

With int2 extracted (commit 25a3b3f) the extra wiring capacitance moved the range down, and `signoff sim signoff/saltune.toml code_range --corner ss_cold,ff_hot` gave code 15 at 568.23 kHz at ss_cold, 1.47% of margin. We therefore moved the whole range up by about 0.9% in the capacitors rather than the resistors, because the branch resistors of int2 are drawn and the capacitor unit is one parameter of circuits/cint.spice and layout/passives.py. The unit went from 30.6 to 30.46 um (commit 311584b). The same command at commit b81a419, with int2 extracted and the ramp bench loaded as in doc/int1_output.md, gave:

| Row | Corner | Code | Cutoff | Margin |
|---|---|---|---|---|
| range_low | ff_hot | 0 | 429.62 kHz | 2.36% |
| range_high | ss_cold | 15 | 573.35 kHz | 2.38% |
| code_step | ff_hot | | 6.10% | |

The table itself did not change, since a common scale of every cutoff leaves its ratios alone.

Placing code 8 at level 28 (498.8 kHz at tt, -0.24%) is possible but raises the worst step to 6.29%, so level 27 is kept.

## Check against code_range

`signoff sim signoff/saltune.toml code_range --corner C` at commit 57f69b0, schematic, 27 C and the corner's own supply (1.7 V at ss_cold, 1.9 V at ff_hot):

| Corner | Code 0 | Predicted | Code 15 | Predicted | Worst step | Predicted |
|---|---|---|---|---|---|---|
| tt | 324.16 kHz | 324.16 kHz | 724.99 kHz | 724.99 kHz | 6.19% (code 12 to 13) | 6.15% |
| ss_cold | 254.98 kHz | 255.12 kHz | 570.12 kHz (1.81% of margin) | 570.80 kHz | 6.14% | 6.15% |
| ff_hot | 427.47 kHz (2.85% of margin) | 427.35 kHz | 955.65 kHz | 955.05 kHz | 6.16% | 6.14% |

The differences at ss_cold and ff_hot are the supply (the table is measured at 1.8 V, the rows at the corner's supply): at 1.7 V the gates of ss_cold lose 0.12% at code 15. Each code_range run took 311 to 313 s of CPU.

The first table, run through the same bench before the ramp windows were corrected, gave 427.5 kHz at code 0 (ff_hot), 566.4 kHz at code 15 (ss_cold) and a worst step of 6.46%. Part of that step came from the bench, which read odd levels up to 0.5% low (doc/failures/ramp-odd-levels.md).

## Not covered here

The table is measured at the three locked corners only. The crossings of the passives against the transistors are run with code_range separately (doc/crossings.md).

The table was measured before the ramp bench carried int1's next stage. With it, int1's rates read 0.35 to 0.59% lower at tt while the cutoff moved by at most 0.045% (doc/int1_output.md), and the table has not been measured again.
