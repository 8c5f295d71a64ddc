# int1's outputs

int1's outputs (bpp and bpn in saltune_core) drive two branches: int2's R2 branch and int1's own RQ branch, each into an op-amp summing node. This note covers the load that these branches put on the ramp-slope rates, and the common-mode spikes that int1's outputs carry at every phase edge. Every figure here comes from the schematic (transistor level with estimated wire loads, no extraction).

## Load on the ramp-slope rates

The ramp-slope bench (saltune/rampslope.py) drives int2's inputs and int1's RQ from sources, so int1's outputs used to carry nothing beyond int1's own wire estimate. The bench now places copies of the two branches on int1's outputs:

- int2's XR2 and int1's XRQ, with the sizes read from circuits/int2.spice and circuits/int1.spice.
- Their far ends are held at vcm by a source, as the op-amps hold their summing nodes.
- Every resistor end carries 15 fF, the estimate of circuits/int1.spice.
- The copies get a buffer and a nonoverlap of their own, so the measured branches keep the gate load of the core's four branches on p1 and p2.

We compared the rates with and without this load in `signoff sim benches/records.toml ramp_load --corner tt` at commit 7b12853 (levels 0 and 64 from a pulse duty, code 8 from the generator). Rates are G/C in 1/us:

| Point | Rate | Bare | Loaded | Change |
|---|---|---|---|---|
| level 0 | R3 | 2.00949 | 2.00249 | -0.348% |
| level 0 | RQ | 2.83296 | 2.82308 | -0.349% |
| level 0 | R2 | 2.03054 | 2.03054 | 0.000% |
| level 0 | cutoff | 324.161 kHz | 324.153 kHz | -0.003% |
| code 8 | R3 | 3.02785 | 3.01276 | -0.498% |
| code 8 | RQ | 4.26633 | 4.24618 | -0.472% |
| code 8 | R2 | 3.08484 | 3.08446 | -0.012% |
| code 8 | cutoff | 492.692 kHz | 492.471 kHz | -0.045% |
| level 64 | R3 | 4.43777 | 4.41157 | -0.590% |
| level 64 | RQ | 6.25459 | 6.21758 | -0.592% |
| level 64 | R2 | 4.54077 | 4.54077 | 0.000% |
| level 64 | cutoff | 724.994 kHz | 724.934 kHz | -0.008% |

int1's two rates fall by 0.35 to 0.59%, more where the load's conductance is higher, while int2's rate stays within 0.013%. We read this as the load lowering the DC gain of int1's op-amp, which makes the summing-node error grow along the ramp. The cutoff hardly moves because R3 and RQ fall together. That lowers f0 by half the change and raises Q by the same half, and at Q = 0.707 the two cancel in the -3 dB frequency to first order.

The same bench at the other corners, each at its own supply and temperature (`signoff sim benches/records.toml ramp_load int1_edges --corner ss_cold,ff_hot -j 2` at commit aed1e27, with the load already the default and the bare deck asked for explicitly), gave:

| Corner | R3 and RQ, level 0 | R3 and RQ, code 8 | R3 and RQ, level 64 | R2, worst | Cutoff, worst |
|---|---|---|---|---|---|
| ss_cold | -0.22% | -0.29%, -0.34% | -0.36% | +0.017% | +0.063% |
| ff_hot | -0.66%, -0.67% | -0.93%, -0.96% | -1.17% | +0.001% | -0.020% |

The rates move by more than 0.1%, so every ramp run now carries the load (commit aad9814). The bare deck stays available as `loaded=False` for the comparison bench. After the change, `signoff sim signoff/saltune.toml code_range --corner tt` at commit aad9814 met every row of that bench:

| Row | Limit | Loaded (aad9814) | Bare (57f69b0, doc/level_table.md) |
|---|---|---|---|
| range_low | at most 440 kHz | 324.15 kHz | 324.16 kHz |
| range_high | at least 560 kHz | 724.93 kHz | 724.99 kHz |
| code_step | at most 7% | 6.13% | 6.19% |

The run took 437 s of CPU, against 311 to 313 s for each corner's code_range without the load (doc/level_table.md), so the load makes every ramp bench in CI about 40% slower. `signoff sim signoff/saltune.toml cutoff filter_sine --corner tt -j 2` at commit 09e378a met the rows of those two benches with the load too:

| Row | Limit | Loaded (09e378a) |
|---|---|---|
| cutoff_trimmed | 460 to 540 kHz | 476.09 to 507.63 kHz (code 8, 27 C residue -1.51%) |
| cutoff_trimmed_mismatch | 460 to 540 kHz | 475.58 to 507.44 kHz (4 samples at -40 and 85 C) |
| lowpass_typ | -3.7 to -2.3 dB | -3.080 dB |

In the same filter_sine run the biquad from the loaded ramp rates gives -3.151 dB at 500 kHz relative to 100 kHz, so the transistors now read 0.071 dB above it, against 0.10 dB with the bare ramp (README, CI run of commit 0cb4427). Part of that difference came from the missing load.

These benches were rerun at tt only, and noise, sw2r and level_cutoffs not at all. The level table was derived from the bare bench. The cutoffs moved by at most 0.063% in the comparison runs above, which were made at each corner's own supply and temperature, not at the trim condition.

## Common-mode spikes at the phase edges

In a filter_step run at tt, int1's output common mode carries a spike of about +-45 mV at each phase edge. The bench int1_edges repeats filter_step's 0.2 V step on a 0.1 ns grid and prints the spikes against the common mode's own period average, the common mode and output range, and the headroom (|VDS| - |VDSAT|) of every device of int1's op-amp. `signoff sim benches/records.toml int1_edges --corner tt,ss_cold -j 2` at commit 7b12853 gave the tt and ss_cold rows, and the run at commit aed1e27 above the ff_hot row (its ss_cold figures were the same):

| Corner | Spike high | Spike low | Common mode | Outputs | Least headroom |
|---|---|---|---|---|---|
| tt | +46.8 mV | -44.8 mV | 0.848 to 0.947 V | 0.759 to 1.036 V | 0.177 V (XM0) |
| ss_cold | +59.0 mV | -55.1 mV | 0.790 to 0.912 V | 0.701 to 1.001 V | 0.099 V (XM0) |
| ff_hot | +53.5 mV | -36.6 mV | 0.907 to 1.008 V | 0.818 to 1.097 V | 0.149 V (XM3A) |

### Cause

In the waveforms, each pair of edges gives a dip when the old phase's gates open and a jump about 0.4 ns later, when the new phase's gates close, with the common mode back within a few mV some 2 ns after. The summing nodes' common mode moves by the same amount as the outputs, and the tail follows it.

To find the source, `python -m saltune.edgesources` at commit 97c4a8b ran filter_step's step at tt (kit models at their typical corner, nominal passives) on copies of the circuits with one suspect removed at a time. A charge-free switch of 100 Ohm took the place of a group of gates, or the CMFB sense capacitors were shrunk from 0.2 pF to 2 fF. The figures are the highest and lowest excursions from the period average between 0.3 and 0.58 us, in mV:

| Variant | int1 outputs | int1 summing nodes | Tail | CMFB sense point | RQ resistor ends |
|---|---|---|---|---|---|
| design | +46.8 / -44.7 | +45.6 / -48.8 | +29.1 / -40.1 | +41.7 / -38.7 | +148.3 / -217.2 |
| sense capacitors 2 fF | +47.6 / -45.9 | +46.4 / -49.9 | +29.6 / -40.8 | +13.3 / -8.3 | +147.8 / -217.2 |
| parking gates charge-free | +46.8 / -44.4 | +45.7 / -48.4 | +29.2 / -40.1 | +41.7 / -38.4 | +150.8 / -222.2 |
| connecting gates charge-free | +0.2 / -0.7 | +0.2 / -0.7 | +0.1 / -0.0 | +0.2 / -0.7 | +22.0 / -4.3 |
| int1's connecting gates charge-free | +1.8 / -5.2 | +1.8 / -5.2 | +0.4 / -4.6 | +1.8 / -4.6 | +20.8 / -4.4 |
| int2's connecting gates charge-free | +46.6 / -45.0 | +45.4 / -48.9 | +29.6 / -38.5 | +41.6 / -39.1 | +151.1 / -222.1 |
| every gate charge-free | 0.0 / -0.0 | 0.0 / -0.0 | 0.0 / -0.0 | 0.0 / -0.0 | +0.3 / -0.4 |

The spikes come from the charge of int1's own connecting gates (XG1P to XG2N in XRIN, XR3 and XRQ). It lands on int1's two summing nodes with the same sign, as common mode, which the differential loop does not act on. The 15 pF integrating capacitors carry it straight to the outputs, and it decays within about 2 ns. The other suspects do not cause it:

- The sense capacitors only make the CMFB's sense point follow the outputs. Without them the outputs spike just the same.
- int2's R2 branch, switching at the far end of the resistors that int1's outputs drive, adds nothing.
- The parking gates add nothing.
- The non-overlap timing only sets the 0.4 ns between the dip and the jump. No spike belongs to the dead time itself.

The RQ resistor ends jump by up to -217 mV at the edges, also from the connecting gates, and part of that returns through RQ into int1's outputs. These runs do not separate that share from the charge on the summing nodes, since both go with the same gates.

### Headroom at ss_cold

The ss_cold run of int1_edges above gives each device's least headroom over the record from 0.2 to 1.9 us, once at every time point and once as a period average, which leaves the spikes out. The record includes the step response.

| Device | Role | At the spikes | Period average |
|---|---|---|---|
| XM0 | tail | 0.099 V | 0.143 V |
| XM1, XM2 | input pair | 0.566 V | 0.618 V |
| XM3A, XM4A | fixed loads | 0.601 V | 0.624 V |
| XM3B, XM4B | CMFB loads | 0.599 V | 0.632 V |
| XM5, XM6 | second stage | 0.552 V | 0.616 V |
| XM9, XM10 | second-stage sinks | 0.644 V | 0.705 V |

Every device stays in saturation at the spike peaks. Only the tail comes close. The spikes take 44 mV of its headroom for about a nanosecond and leave 0.099 V. The loop bench's operating point gives the tail 0.137 V at ss_cold (README, CI run of commit 0cb4427). int1's output common mode stays between 0.790 and 0.912 V, around vcm at 0.85 V.

At ff_hot the fixed loads XM3A and XM4A have the least headroom, 0.149 V at the spikes against 0.158 V as a period average, and every device stays in saturation there too.

The spikes were not run with mismatch or on an extracted layout, where the gates' and resistor ends' capacitances will differ.
