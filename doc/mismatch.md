# Mismatch of the start-up detect

Each CMFB (circuits/cmfb.spice) holds a start-up detect that drives its op-amp's pull-downs XMS1 and XMS2 through stup. The vcm-relative part compares a quarter copy of the error pair's vcm-side current (XSU1) with a 0.75-unit sink (XSU2), so stup stays near ground unless most of the tail moves to the vcm side. The absolute part (XSA1 to XSA5) lifts stup when the output common mode falls below an lvt threshold. Both compare small currents, so a mismatch draw could hold stup up in normal operation or keep it down after a latch-up. We ran filter_step and restart with device mismatch to check both cases. Every figure comes from the schematic.

## Runs

`signoff sim benches/records.toml filter_step restart --corner tt,ss_cold,ff_hot --samples 4 -j 2` at commit 4d6466c ran 4 mismatch samples of each bench at each corner, plus filter_step without mismatch. Sample k uses seed k at every corner, with the kit's mismatch switch on and no process draw. The records configuration judges the samples by two rows that copy lowpass_corners and the project's restart row with samples = 4. An earlier run of the same command at commit 70cb04a, before the common-mode offsets were printed, gave identical figures for everything else.

Both benches print these figures beside their own:

| Figure | Window |
|---|---|
| stup_int1_max_v, stup_int2_max_v | highest stup of each integrator in normal operation, in filter_step from 0.2 us to the end (step included) and in restart from 0.2 to 0.5 us and over the last 2 us |
| stup_int1_hold_max_v, stup_int2_hold_max_v | highest stup in restart from the start of the hold at 0 V to 1 us after its release |
| offset_mv, cm_offset_mv | differential and common-mode output offset (common mode against vcm) with the inputs at vcm, in filter_step over the 0.4 us before the step and in restart over the last 6 periods |
| bp_offset_mv, bp_cm_offset_mv | the same for int1's outputs |

## filter_step

Offsets in mV, stup in V. The ss_cold samples 1 and 4 gave no value, because no operating point was found without the transient fallback, which the bench rejects. Their figures in parentheses were read from the waveforms that the rejected runs wrote, with the bench's own windows, and are not bench figures.

| Corner | Sample | Gain (dB) | Output offset | Output CM offset | int1 offset | int1 CM offset | stup int1 | stup int2 |
|---|---|---|---|---|---|---|---|---|
| tt | none | 5.988 | 0.00 | 1.99 | 0.00 | 1.97 | 0.078 | 0.074 |
| tt | 1 | 5.988 | -0.90 | -11.58 | -0.41 | -6.29 | 0.090 | 0.315 |
| tt | 2 | 5.984 | 3.36 | 6.90 | -2.60 | -5.04 | 0.070 | 0.053 |
| tt | 3 | 5.985 | -7.78 | 17.83 | 1.01 | 11.41 | 0.062 | 0.051 |
| tt | 4 | 6.004 | 9.03 | -6.23 | 3.96 | 9.31 | 0.081 | 0.106 |
| ss_cold | none | 6.068 | 0.00 | 1.41 | 0.00 | 1.53 | 0.071 | 0.059 |
| ss_cold | 1 | no value (6.071) | (-0.60) | (-13.65) | (-0.47) | (-8.50) | (0.082) | (0.336) |
| ss_cold | 2 | 6.063 | 3.34 | 6.19 | -2.63 | -5.65 | 0.061 | 0.041 |
| ss_cold | 3 | 6.065 | -8.24 | 19.36 | 0.92 | 10.76 | 0.055 | 0.038 |
| ss_cold | 4 | no value (6.087) | (9.36) | (-7.03) | (4.13) | (10.15) | (0.074) | (0.092) |
| ff_hot | none | 5.978 | 0.00 | 3.98 | 0.00 | 3.84 | 0.086 | 0.085 |
| ff_hot | 1 | 5.978 | -1.14 | -8.67 | -0.33 | -3.42 | 0.097 | 0.282 |
| ff_hot | 2 | 5.974 | 3.43 | 8.77 | -2.57 | -2.96 | 0.078 | 0.064 |
| ff_hot | 3 | 5.977 | -7.42 | 18.57 | 1.04 | 13.39 | 0.070 | 0.061 |
| ff_hot | 4 | 5.993 | 8.83 | -3.97 | 3.82 | 10.31 | 0.088 | 0.113 |

## restart

The inputs are held at 0 V from 0.5 to 2.5 us. Offsets in mV, stup in V, figures in parentheses as above.

| Corner | Sample | stup int1 | stup int2 | Hold peak int1 | Hold peak int2 | Output offset | Output CM offset | int1 CM offset | Recovery |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.090 | 0.315 | 0.958 | 0.971 | -0.85 | -11.44 | -6.30 | no value, cmout -11.4 mV at the end |
| tt | 2 | 0.070 | 0.053 | 0.946 | 0.948 | 3.46 | 7.06 | -5.05 | 1.89 us |
| tt | 3 | 0.062 | 0.051 | 0.952 | 0.955 | -7.96 | 17.98 | 11.40 | no value, cmout 18.0 mV at the end |
| tt | 4 | 0.081 | 0.106 | 0.953 | 0.978 | 9.14 | -6.09 | 9.31 | 1.27 us |
| ss_cold | 1 | (0.082) | (0.336) | (0.884) | (0.893) | (-0.54) | (-13.36) | (-8.50) | no value, operating point |
| ss_cold | 2 | 0.061 | 0.041 | 0.862 | 0.856 | 3.35 | 6.51 | -5.65 | 3.00 us |
| ss_cold | 3 | 0.055 | 0.038 | 0.877 | 0.866 | -8.35 | 19.66 | 10.77 | no value, cmout 19.7 mV at the end |
| ss_cold | 4 | (0.074) | (0.092) | (0.897) | (0.877) | (9.42) | (-6.75) | (10.16) | no value, operating point |
| ff_hot | 1 | 0.097 | 0.282 | 1.033 | 1.063 | -1.11 | -8.61 | -3.43 | 1.37 us |
| ff_hot | 2 | 0.078 | 0.064 | 1.026 | 1.049 | 3.50 | 8.85 | -2.97 | 0.57 us |
| ff_hot | 3 | 0.070 | 0.061 | 1.026 | 1.055 | -7.55 | 18.64 | 13.38 | no value, cmout 18.6 mV at the end |
| ff_hot | 4 | 0.088 | 0.113 | 1.027 | 1.056 | 8.89 | -3.91 | 10.30 | no value, cmbp 10.3 mV at the end |

## Rows

| Row | Limit | Measured | Result |
|---|---|---|---|
| lowpass_corners_mismatch | 5.5 to 6.5 dB | 5.974 to 6.065 dB in 10 of 12 samples | missed: ss_cold samples 1 and 4 gave no value |
| restart_mismatch | at most 5 us | 0.57 to 3.00 us in 5 of 12 samples | missed: 7 samples gave no value |

Every value that was measured meets its limit, but both rows fail, since a sample without a value fails its row. Without mismatch, lowpass_corners reads 5.978 to 6.068 dB in the same run.

## Findings

- After a latch-up the detect works in every sample. During the hold both stup lines rise to 0.86 to 1.06 V, and every sample returns to normal operation.
- In normal operation stup stays below 0.12 V in every sample but one. In sample 1, int2's stup sits at 0.28 to 0.34 V at all three corners, where XSU1 sources all that XSU2 can sink. The pull-downs are still off at that level, so the filter's gain and offsets are normal in that sample, but the detect has no margin left. The vcm-relative detect has about 1 uA of margin even without mismatch, not the 2.5 uA of its sizing (doc/failures/startup-detect-margin.md).
- The two ss_cold samples without an operating point are the two with the highest int2 stup at tt. With XSU1 disconnected from stup in a scratch copy of the cells, both converge. Their transients from the fallback operating point show normal operation.
- The restart misses without an operating-point failure are a limit of the bench. It takes recovery as the time until every period average stays within 10 mV of zero, and under mismatch the output common mode settles up to 19.7 mV from vcm and int1's up to 13.4 mV (doc/failures/restart-offset-reference.md). The recoveries that pass are longer than without mismatch (up to 3.00 us, against 0.53 us at worst in the CI run of commit 0cb4427). With mismatch the hold at 0 V leaves a differential output behind (a period average of up to 0.37 V at tt and 1.26 V at ss_cold 0.1 us after the release, under 0.06 V at ff_hot), which the filter then settles with its own step response. Measured against each record's own final value with the bench's settling function, every sample recovers in 0.61 to 2.89 us. These last figures were read from the waveforms of the same runs and are not bench figures.
- The output offset spans -8.4 to 9.4 mV over the samples, and the output common-mode offset -13.7 to 19.7 mV.

## Not done

No product circuit was changed, so neither the detect's margin nor the restart bench's reference is fixed. Only 4 samples were run at each corner, which shows that the detect can reach its trip point but not how often. Every run is of the schematic, and the crossings of benches/records.toml were not run with mismatch.

## Second run, commit 11437e8

We ran the same command again at commit 11437e8, with `--out build/records/mismatch` and `-j 4`, after the restart and startup benches began to measure settling against each signal's own final value (within 10 mV, with that final value within 50 mV of the common mode). No product circuit differs from the first run in the detect. The sizing fix that was planned for XSU1 and XSU2 was not made, because no size of the two devices gives margin in both states (doc/failures/startup-detect-margin.md), so this run records the detect as it stands. benches/records.toml lists only schematic cells and int2 is not among them, so every figure below is from the schematic, with int2 taken from circuits/.

### filter_step

Offsets in mV, stup in V. The ss_cold samples 1 and 4 again gave no value, because their operating points converged only by the transient fallback. Their figures in parentheses were computed from the waveforms that the rejected runs wrote, with the bench's own functions and windows, and are not bench figures.

| Corner | Sample | Gain (dB) | Output offset | Output CM offset | int1 offset | int1 CM offset | stup int1 | stup int2 |
|---|---|---|---|---|---|---|---|---|
| tt | none | 5.987 | 0.00 | 1.99 | 0.00 | 1.97 | 0.078 | 0.074 |
| tt | 1 | 5.987 | -0.90 | -11.58 | -0.41 | -6.29 | 0.090 | 0.314 |
| tt | 2 | 5.983 | 3.36 | 6.90 | -2.60 | -5.04 | 0.070 | 0.053 |
| tt | 3 | 5.984 | -7.78 | 17.83 | 1.01 | 11.41 | 0.062 | 0.051 |
| tt | 4 | 6.003 | 9.04 | -6.23 | 3.96 | 9.31 | 0.081 | 0.106 |
| ss_cold | none | 6.062 | 0.00 | 1.42 | 0.00 | 1.53 | 0.071 | 0.059 |
| ss_cold | 1 | no value (6.065) | (-0.60) | (-13.65) | (-0.47) | (-8.50) | (0.082) | (0.336) |
| ss_cold | 2 | 6.057 | 3.34 | 6.19 | -2.63 | -5.65 | 0.061 | 0.041 |
| ss_cold | 3 | 6.059 | -8.24 | 19.36 | 0.92 | 10.76 | 0.055 | 0.038 |
| ss_cold | 4 | no value (6.081) | (9.37) | (-7.02) | (4.13) | (10.15) | (0.074) | (0.092) |
| ff_hot | none | 5.979 | 0.00 | 3.98 | 0.00 | 3.84 | 0.086 | 0.085 |
| ff_hot | 1 | 5.979 | -1.14 | -8.67 | -0.33 | -3.42 | 0.097 | 0.282 |
| ff_hot | 2 | 5.975 | 3.43 | 8.77 | -2.57 | -2.96 | 0.078 | 0.064 |
| ff_hot | 3 | 5.978 | -7.42 | 18.57 | 1.04 | 13.39 | 0.070 | 0.061 |
| ff_hot | 4 | 5.993 | 8.83 | -3.97 | 3.82 | 10.31 | 0.088 | 0.113 |

The gains at ss_cold lie 0.006 dB below those of the first run, and the other gains within 0.001 dB of it.

### restart

| Corner | Sample | stup int1 | stup int2 | Hold peak int1 | Hold peak int2 | Output offset | Output CM offset | int1 CM offset | Recovery (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.090 | 0.314 | 0.957 | 0.973 | -0.85 | -11.44 | -6.30 | 0.82 |
| tt | 2 | 0.070 | 0.053 | 0.947 | 0.944 | 3.46 | 7.06 | -5.04 | 1.80 |
| tt | 3 | 0.062 | 0.051 | 0.953 | 0.956 | -7.96 | 17.98 | 11.40 | 1.67 |
| tt | 4 | 0.081 | 0.106 | 0.953 | 0.966 | 9.14 | -6.09 | 9.31 | 1.75 |
| ss_cold | 1 | (0.082) | (0.336) | (0.884) | (0.892) | (-0.54) | (-13.36) | (-8.50) | no value, operating point (1.50) |
| ss_cold | 2 | 0.061 | 0.041 | 0.862 | 0.856 | 3.35 | 6.51 | -5.65 | 2.87 |
| ss_cold | 3 | 0.055 | 0.038 | 0.876 | 0.866 | -8.36 | 19.66 | 10.77 | 2.82 |
| ss_cold | 4 | (0.074) | (0.092) | (0.897) | (0.878) | (9.42) | (-6.75) | (10.16) | no value, operating point (2.80) |
| ff_hot | 1 | 0.097 | 0.282 | 1.033 | 1.062 | -1.11 | -8.61 | -3.43 | 0.62 |
| ff_hot | 2 | 0.078 | 0.064 | 1.026 | 1.047 | 3.50 | 8.85 | -2.97 | 0.62 |
| ff_hot | 3 | 0.070 | 0.061 | 1.026 | 1.054 | -7.55 | 18.64 | 13.38 | 0.60 |
| ff_hot | 4 | 0.088 | 0.113 | 1.029 | 1.059 | 8.89 | -3.91 | 10.30 | 0.63 |

### Rows

| Row | Limit | Measured | Result |
|---|---|---|---|
| lowpass_corners (no mismatch) | 5.5 to 6.5 dB | 5.979 to 6.062 dB | met |
| lowpass_corners_mismatch | 5.5 to 6.5 dB | 5.975 to 6.059 dB in 10 of 12 samples | missed: ss_cold samples 1 and 4 gave no value |
| restart_mismatch | at most 5 us | 0.60 to 2.87 us in 10 of 12 samples | missed: ss_cold samples 1 and 4 gave no value |

### Findings

- The new settling measure removes every restart miss that came from a common-mode offset. Every sample with an operating point now recovers, in 0.60 to 2.87 us.
- The only misses left are the two ss_cold samples whose operating point needs the transient fallback. Both recover in the waveforms that the rejected runs wrote (1.50 and 2.80 us).
- In normal operation stup stays at 0.038 to 0.113 V in every sample but sample 1, where int2's stup sits at 0.28 to 0.34 V at all three corners, as in the first run.
- During the hold both stup lines rise to 0.86 to 0.90 V at ss_cold, 0.94 to 0.97 V at tt and 1.03 to 1.06 V at ff_hot, and every sample leaves the latched state (ss_cold samples 1 and 4 in the rejected runs' waveforms).
