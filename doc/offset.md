# Output offset

The filter's output offset comes from the offsets of its two op-amps and CMFBs and from the mismatch of its branch resistors. With the inputs at vcm, the differential output sits a few mV off zero and the output common mode a few tens of mV off vcm. We measured both over 30 device-mismatch samples at tt.

## Run

`make offset` runs `signoff sim benches/sheet.toml filter_step --corner tt -j 2 --out build/records/offset` and then `python -m saltune.sheetplots offset build/records/offset/spec/filter_step --samples 30`. The run was made at commit 854287d. benches/sheet.toml has the corners, cells and int2 extraction of signoff/saltune.toml, the filter_step bench of that configuration unchanged, and one row (lowpass_mismatch_30) that judges the step gain of 30 samples at tt. Sample k uses seed k, with the kit's mismatch switch on and no process draw. int2 is simulated as its extraction (Magic, capacitance only) and every other block as its schematic. The 30 samples took 1748 s of CPU, and the run without mismatch 64 s.

filter_step runs the whole filter at mid code (code 8) with the generator in the loop, the inputs held at vcm through 100 Ohm and 2 pF on each output, and steps the inputs by 0.2 V at 0.6 us. Before the step it averages, over the 0.4 us from 0.2 to 0.6 us:

| Figure | Meaning |
|---|---|
| offset_mv | differential output outp - outn |
| cm_offset_mv | output common mode (outp + outn)/2 against vcm |

The input-referred offset is the differential output offset divided by the passband gain of 2 (6 dB). A check of samples 3, 15 and 21 with window_mean of saltune/transient.py found the two halves of the window within 0.15 mV of each other, so the outputs had settled.

## Results

Offsets in mV over the 30 samples. Sigma is the sample standard deviation, and the worst figure is the one farthest from zero.

| Figure | Mean | Sigma | Worst | Worst sample |
|---|---|---|---|---|
| differential output offset | 0.971 | 4.944 | 8.689 | 15 |
| differential offset, input-referred | 0.485 | 2.472 | 4.344 | 15 |
| output common mode against vcm | 1.167 | 13.199 | 33.358 | 21 |

Without mismatch the same bench read 0.055 mV differential and 2.07 mV of common mode. The output common mode ranged from -28.26 to 33.36 mV. The step gain stayed between 5.9625 and 6.0017 dB in every sample, so the row lowpass_mismatch_30 (5.5 to 6.5 dB) was met.

The output common mode is set by the CMFB loop, so the mismatch of its error pair and sense resistors appears there in full, and its sigma is 2.7 times that of the differential offset. Its worst sample, 33 mV, lies inside the 50 mV window that the filter's own inputs allow for their common mode. The start-up detect's line rose to 0.395 V at most (int1, one sample). The note Mismatch of the start-up detect covers that detect under mismatch.

## Step response

![Step response at mid code](filter_step.png)

The run without mismatch of `make offset` (commit 854287d, tt, int2 extracted): the differential input and output of the whole filter at mid code for the 0.2 V step at 0.6 us, from the filter.txt that filter_step wrote. `make step-plot` draws it with saltune/sheetplots.py. The input reads slightly under 0.2 V because each side's 100 Ohm source resistance drives the filter's input resistors.
