# Corner records

These records hold the filter of circuits/ (15 pF per side in each integrator, loop resistors near 21 kOhm effective at mid code) at points and settings that CI does not run. The runs were made at commits before int2's extraction went into the benches (commit 25a3b3f), so int2 is simulated as its schematic here. Every figure here comes from the schematic (transistor level with junction areas and estimated wire loads) and names the command and commit that made it. Runs write into build/records/, which is not kept.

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

## Integrating capacitance, 15 pF against 20 pF

The specification allows 15 to 20 pF per integrator. A larger capacitor lets every loop resistor shrink by the same factor at the same cutoff, which lowers the resistors' noise by the square root of that factor. We measured a 20 pF design in a scratch copy of commit f65eb30 outside the repository, with two changes:

- Every cint unit is W = L = 35.36 um in place of 30.6 um, which is 4/3 of the capacitance with the kit's perimeter term (20.2 pF a side at tt).
- Every loop resistor unit is shortened so that its branch is 0.75 of its present resistance, the head resistance included (lu 14.36 um becomes 10.46 um for Rin, 30 um becomes 22.19 um for R3 and R2, and 20.83 um becomes 15.31 um for RQ).

The gates, op-amps, CMFB and phase drivers are those of the product. The product circuits and int2's layout stay at 15 pF.

In the copy we ran `signoff sim signoff/saltune.toml noise --corner ff_hot,tt -j 2` and `signoff sim signoff/saltune.toml power --corner tt`. The 15 pF power figure comes from the same power command in the repository at commit 64ec318, the 15 pF noise from the run above. The cutoffs at the trim point are read from the trim runs' own ramps (saltune/rampslope.py, `rates`). The slew figures come from saltune/sizing.py, in the copy with C_FEEDBACK at 20 pF, R1 at 0.75 and the op-amp's 6 kOhm resistive load at 4.5 kOhm. All figures are from the schematic.

| Figure | 15 pF (product) | 20 pF (scratch copy) |
|---|---|---|
| Trimmed code, tt and ff_hot | 8 and 3 | 8 and 3 |
| Cutoff at the trim point, 27 C and 1.8 V, tt code 8 | 492.7 kHz | 490.3 kHz |
| Cutoff at the trim point, ff_hot code 3 | 500.7 kHz | 498.0 kHz |
| Noise, ff_hot, trimmed code (the row's worst) | 48.47 nV/rtHz | 44.10 nV/rtHz |
| Noise, ff_hot, mid code | 44.75 nV/rtHz | 40.99 nV/rtHz |
| Noise, tt, code 8 | 42.54 nV/rtHz | 38.74 nV/rtHz |
| Power at tt (row at most 6 mW) | 3.339 mW | 3.339 mW |
| Slew that the switched-2R integrator needs | 5.06 V/us | 5.06 V/us |
| Slew that the op-amp gives (sizing estimate) | 39 V/us | 32 V/us |
| Gate Ron against R1 at ss_cold (project row at most 1%) | 0.71% | 0.95% with the same gates, by scaling |
| MIM units of 30.6 um a capacitor | 8 (15.2 pF) | 10.7 needed, so 11 (20.9 pF) |
| Units in one integrator, both capacitors | 16 | 22 |
| Capacitor array of one integrator, with its guard | 156 x 151 um (23,500 um^2) | 175 x 170 um with 16 units of 35.4 um (29,700 um^2), or 230 x 151 um with 22 units of 30.6 um in a 6 x 4 array (34,700 um^2) |

The notes behind the table:

- The scaling keeps the cutoff within 0.5% and the trimmed codes, so both designs are compared at the same levels.
- The noise figures are estimates from .noise, as above. Noise falls by 9% at both corners, less than the 13% of the resistors alone, because the op-amps' share stays. At ff_hot the stretch row (45 nV/rtHz) is met by 0.9 nV/rtHz, about 2%, on an estimate that leaves out the folded op-amp noise.
- The power bench holds the inputs at vcm, so the lower resistors draw no more current there and the figure does not move. With a 0.25 V peak per side each output drives up to 56 uA into 4.5 kOhm in place of 42 uA into 6 kOhm, against 280 uA of sink current.
- The worst switched-2R slope depends on T/(R1 C), which the scaling keeps, so the need stays 5.06 V/us. The op-amp's second stage loses the extra load current (Isink - 0.6 V/4.5 kOhm) / (CL + Cc), which leaves 32 V/us, still six times the need.
- The gates keep their Ron while R1 drops to 0.75, so Ron moves from the 0.71% of R1 measured in the README's run (commit 0cb4427) to 0.95%, close to the 1% project row. Holding 0.8% of R1 needs gates 4/3 as wide (wn 100.3, 71.0 and 50.2 um from the sizing script), which adds a third to the load of the phase drivers.
- The areas are estimates from the plate, gap and guard of layout/passives.py. int2 is now 302 x 218 um, and the 35.4 um units would grow it by about 19 um each way (about 16%). The kit's MIM generator clamps a side at 30 um, so either 20 pF array is drawn by the script as the present one is. int1, not yet drawn, carries the same increase.

We recommend keeping 15 pF. The 20 pF design is better in noise alone, where it turns the stretch row from missed to met by a margin of 2% on an estimate. The binding row is met by 11.5 nV/rtHz either way. Against it stand 22 capacitor units an integrator in place of 16, the redrawn int2 layout (now DRC- and LVS-clean), wider gates and their drivers, and a fifth less slew. If the stretch row becomes a goal, these figures show that 20 pF reaches it at ff_hot, without margin.

## Trim residue at the mid-step point

`signoff sim benches/records.toml cutoff --corner tt_midstep --samples 0 -j 2 --out build/records/midstep` at commit 64ec318, schematic.

tt_midstep has typical transistors with the passives a little over half way to their low corner, where 500 kHz falls between codes 5 and 6. The run takes the cutoff_trimmed row's four points (-40 and 85 C, 1.7 and 1.9 V). At each one the bench trims at 27 C and 1.8 V, then measures the ramp-slope cutoff at the point, and prints the trimmed code, the 27 C residue and the drift since the trim apart.

The search measured four codes at 27 C and 1.8 V, the same in all four runs:

| Code | 4 | 5 | 6 | 8 |
|---|---|---|---|---|
| Cutoff | 462.88 kHz | 484.62 kHz | 513.64 kHz | 571.91 kHz |
| Against 500 kHz | -7.42% | -3.08% | +2.73% | +14.38% |

The step from code 5 to 6 is 5.99%, and its geometric middle is 498.9 kHz, so 500 kHz lies almost exactly mid-step. The trim keeps code 6, with a residue of +2.73%.

| Point | Cutoff | Drift since the trim | Error against 500 kHz |
|---|---|---|---|
| -40 C, 1.7 V | 528.42 kHz | +2.88% | +5.68% |
| -40 C, 1.9 V | 529.32 kHz | +3.05% | +5.86% |
| 85 C, 1.7 V | 496.68 kHz | -3.30% | -0.66% |
| 85 C, 1.9 V | 497.65 kHz | -3.11% | -0.47% |

The worst error is +5.86% at -40 C and 1.9 V, against 8%. Residue and drift add linearly, as the linear budget assumes, and at -40 C they share a sign. Both parts stay inside the linear budget of half a step up to 3.1%, 3.25% of temperature coefficient and 1% for the rest. The residue is 2.73%, and the largest drift, which holds the resistors' coefficient together with the switch and gain-bandwidth drift, is 3.30%. The supply moves the cutoff by 0.17 to 0.19% between 1.7 and 1.9 V.

Had the trim kept code 5 (-3.08%), the drift at 85 C would have added to about -6.4%. That is a sum of the figures above, not a run. Each run took about 90 s of CPU.

## Gain over the codes

`signoff sim benches/records.toml filter_sine_code0 filter_sine_code8 filter_sine_code15 --corner tt -j 3 --out build/records/codes` at commit 64ec318, schematic.

Each bench runs the whole filter's sine test (100 kHz and 500 kHz tones together, through the generator and the kit's buf_4) at a fixed code, with `--code` in place of the trim, and takes the ramp slopes at the same code for the biquad beside it.

| Code (level) | Ramp-slope cutoff | Ramp-slope Q | Gain at 100 kHz | Gain at 500 kHz | 500 kHz against 100 kHz | Biquad, same | Filter minus biquad |
|---|---|---|---|---|---|---|---|
| 0 (0) | 324.16 kHz | 0.7130 | 5.959 dB | -2.188 dB | -8.147 dB | -8.280 dB | +0.133 dB |
| 8 (27) | 492.69 kHz | 0.7164 | 5.995 dB | 2.915 dB | -3.080 dB | -3.145 dB | +0.065 dB |
| 15 (64) | 724.99 kHz | 0.7177 | 6.005 dB | 5.180 dB | -0.825 dB | -0.835 dB | +0.010 dB |

The 500 kHz gain follows the cutoff, as the trim intends. Q from the ramp slopes moves by 0.66% from code 0 to code 15, against the 1.6 to 4% that a unit shared by R3 and RQ would give (row 10 of doc/design_review.rst). Each branch's own unit length holds Q across the codes. The 100 kHz gain moves by 0.05 dB, mostly the lowpass's own droop at 0.31 of the cutoff at code 0.

The whole filter reads above its biquad at every code. In cutoff terms the three differences are the biquad with its cutoff 0.9%, 0.7% and 0.3% higher. Codes 0 and 15 hold one resistor of each branch for the whole period and do not switch, yet code 0 is 0.13 dB apart, so the difference does not come from the switching alone. At code 8 it is 0.065 dB, over the 0.05 dB of row 6 of the review, which the model has to carry. The runs took 72, 114 and 73 s of CPU.
