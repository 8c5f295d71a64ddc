# Corner records

These records hold the filter of circuits/ (15 pF per side in each integrator, loop resistors near 21 kOhm effective at mid code) at points and settings that CI does not run. int2 is simulated as its schematic, since signoff/saltune.toml has no layout key for it. Every figure here comes from the schematic (transistor level with junction areas and estimated wire loads) and names the command and commit that made it. Runs write into build/records/, which is not kept.

## Noise

`signoff sim signoff/saltune.toml noise --corner tt,ss_cold,ff_hot -j 2 --out build/records/noise` at commit 64ec318, schematic.

The bench trims at 27 C and 1.8 V first. It then runs benches/noise.sp at the corner's own temperature and supply, with the phases held static (every branch on R1 for p1, on R2 for p2), and combines the two phases by the duty of a level as noise currents through each phase's input resistance (saltune/noise.py). ngspice has no periodic noise analysis, so this is an estimate from .noise: the op-amp noise that the switching folds down from the harmonics of 10 MHz is not in it.

Input-referred differential noise at 100 kHz, in nV/rtHz:

| Corner | p1 held | p2 held | Mid code 8 (level 27) | Trimmed code | At the trimmed code | Worse | Row, at most 60 | Stretch, at most 45 |
|---|---|---|---|---|---|---|---|---|
| tt | 35.96 | 48.08 | 42.54 | 8 (level 27) | 42.54 | 42.54 | met | met |
| ss_cold | 32.42 | 43.94 | 38.64 | 13 (level 52) | 34.35 | 38.64 | met | met |
| ff_hot | 38.18 | 50.30 | 44.75 | 3 (level 9) | 48.47 | 48.47 | met | missed by 3.47 |

The binding row holds at every corner, with 11.5 nV/rtHz to spare at ff_hot. The stretch row is missed at ff_hot only, and only at the trimmed code. The trim there picks level 9, so the branches sit on R2 for 86% of the period and the noise comes close to the p2 figure. At mid code ff_hot reads 44.75 nV/rtHz. The README's 44.6 nV/rtHz (met) comes from commit 0cb4427, before the bench took the trimmed code, and no longer holds for the row.

Each corner took 91 to 93 s of CPU. A run of the same command at commit f65eb30 gave the same figures.
