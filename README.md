# saltune

saltune is a trimmed second-order Butterworth lowpass hard macro on SKY130, with a 500 kHz cutoff held within 8% after production trim. It is the receive baseband channel filter of a low-power radio chip and runs from 1.7 to 1.9 V at -40 to 85 C.

The filter is a fully differential Tow-Thomas loop of two active-RC integrators. Every resistor of the loop is a switched-2R branch: two res_high_po resistors, R1 and R2 = 9/4 R1, are switched onto the op-amp's summing node by transmission gates on two non-overlapping 10 MHz phases. The share m of the period on R1 moves the branch conductance linearly between 1/R2 and 1/R1, so the duty cycle tunes RC with no MOSFET-C resistor and no kT/C folding. A 4-bit trim code selects one of 65 duty levels, and a small logic block derives the phases from a 160 MHz clock.

## Block diagram

```
 code[3:0] rst_n clk
     |       |    |
 +---v-------v----v---+  duty  +-------+     +------------+  p1 p1b p2 p2b
 | duty_gen           |------->| buf_4 |---->| nonoverlap |----> every branch
 | (sky130_fd_sc_hd)  |        +-------+     +------------+
 +--------------------+

 inp/inn --[Rin]--+--> int1 --bp--[R2]--> int2 --+--> outp/outn
                  |     ^    |                   |
                  |     +-[RQ]                   |
                  +-------[R3, crossed]<---------+

 ibias 10 uA --> bias --> vbn (both op-amps)
 vdd --> vcm_ref --> vcm (CMFB, gate bodies and pin)
```
Each bracketed resistor is a switched-2R branch (circuits/sw2r.spice). int1 and int2 each hold an ota, its cmfb and 14.9 pF per side; saltune_core holds buf_4 and everything after it.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one supply for analog and logic |
| inp, inn | input | differential input, common mode at vcm within 50 mV |
| outp, outn | output | lowpass output, common mode at vcm, drives 2 pF per side |
| vcm | output | vdd/2 reference for the preceding stage |
| ibias | input | 10 uA into an NMOS diode |
| clk | input | 160 MHz, 50% duty cycle |
| rst_n | input | asynchronous reset of the duty generator, active low |
| code[3:0] | input | trim code, static, taken once per 10 MHz period |

## Results

int2 is drawn (doc/layout.md, doc/int2_layout.png): 310 x 226 um, int2.area_um2 = 70060. Every figure below comes from the CI run `bash .ci/run` on a clean clone of commit 4b4675a (2026-12-24, 8 cores, empty HOME), which runs pytest (357 tests), `make layout` and `signoff run` on signoff/int2.toml and signoff/saltune.toml at the three locked corners (tt 27 C 1.8 V; ss_cold -40 C 1.7 V with res and cap high; ff_hot 85 C 1.9 V with res and cap low). The whole run took 1714 s. A second clean-clone run of 5ed1544, which changes only docs and the profile script after 4b4675a, with a copy of shared/ beside it so that signoff's lock check ran (LOCK PASS), gave the same figure in every row and took 1745 s. signoff/int2.toml ended SIGNOFF PASS and signoff/saltune.toml SIGNOFF OPEN, with only the rows of signoff/pending failing (alias and alias_mismatch), as at 3efeaf2. Only SIGNOFF PASS is signed off. In signoff/saltune.toml every bench simulates int2's extraction (Magic, capacitance only) and every other block as its schematic (transistor-level SPICE with junction areas and estimated wire loads); signoff's own table calls that "met on the schematic", since the other blocks are not drawn. pm_int2 comes from signoff/int2.toml, with int2 extracted and int1 as schematic.

The column 3efeaf2 gives each row's figure before the generator's clock became digital and the cutoff benches took the short ramp schedule (benches/README.md, sections Clocks and Ramp windows). Those figures come from the README of 3efeaf2, which quoted the CI run of b4a7481 (the circuits are the same), and the alias figures from doc/alias.md (run at 1912a1d). No row moved by more than 0.04% in frequency, 0.003 points in step, 0.004 dB in gain, 0.01 deg in phase margin or 0.02 dB in fold. hd3 and restart moved further, for the reasons under the table.

| Row | Limit | Worst figure | 3efeaf2 | Where | Netlist | Bench |
|---|---|---|---|---|---|---|
| range_low | at most 440 kHz | 429.614 kHz | 429.62 | ff_hot, 27 C | int2 extracted | code_range |
| range_high | at least 560 kHz | 573.346 kHz | 573.35 | ss_cold, 27 C | int2 extracted | code_range |
| code_step | at most 7% | 6.1364% | 6.13 (6.1335 at tt in make profile) | tt, 27 C | int2 extracted | code_range |
| cutoff_trimmed | 460 to 540 kHz | 530.419 kHz (range 479.47 to 530.419) | 530.55 (479.3 to 530.55) | ss_cold, -40 C, 1.9 V | int2 extracted | cutoff |
| cutoff_trimmed_mismatch | 460 to 540 kHz | 478.823 kHz (range 478.823 to 511.273, 4 samples) | 478.67 (478.67 to 511.4) | tt, 85 C | int2 extracted | cutoff |
| noise (estimate from .noise) | at most 60 nV/rtHz | 48.472 nV/rtHz | 48.47 | ff_hot, trimmed code | int2 extracted | noise |
| noise_stretch | at most 45 nV/rtHz | 48.472 nV/rtHz (missed, stretch) | 48.47 | ff_hot, trimmed code | int2 extracted | noise |
| hd3 | at most -50 dBc | -92.58 dBc | -107.77 | tt | int2 extracted | hd3 (deck) |
| hd3_stretch | at most -60 dBc | -92.58 dBc (met) | -107.77 | tt | int2 extracted | hd3 (deck) |
| pm_opamp | at least 55 deg | 65.93 deg | 65.93 | ss_cold | int2 extracted | loop |
| pm_cmfb | at least 55 deg | 63.47 deg | 63.47 | ff_hot | int2 extracted | loop |
| pm_int2 | at least 55 deg | 63.47 deg (69.42 tt, 67.98 ss_cold) | 63.47 (69.42, 67.98) | ff_hot | int2 extracted | int2_loop |
| startup | at most 10 us | 1.020 us | 1.02 | ss_cold | int2 extracted | startup (deck) |
| power | at most 6 mW | 3.345 mW | 3.345 | tt | int2 extracted, generator as kit cells | power (deck) |
| lowpass_typ | -3.7 to -2.3 dB | -3.0138 dB | -3.015 | tt | int2 extracted | filter_sine |
| lowpass_corners | 5.5 to 6.5 dB | 6.0609 dB (range 5.9782 to 6.0609) | 6.061 (5.978 to 6.061) | ss_cold | int2 extracted | filter_step (deck) |
| model_gain | -0.2 to 0.2 dB | -0.0315 dB | -0.035 | tt | model against int2 extracted | model |
| logic_bench | 0 failures | 0 | 0 | | RTL and Yosys netlist | duty_bench |
| logic_reset | 0 unknown | 0 | 0 | | RTL and Yosys netlist | duty_reset |
| logic_setup | at least 0 ns | 0.461 ns | 0.461 | slow corner | routed generator | duty_flow |
| logic_hold | at least 0 ns | 0.103 ns | 0.103 | fast corner | routed generator | duty_flow |
| logic_route | 0 violations | 0 | 0 | | routed generator | duty_flow |
| restart (project row) | at most 5 us | 0.570 us | 0.56 | ff_hot | int2 extracted | restart (deck) |
| gate_ron (project row) | at most 1% of R1 | 0.707% | 0.71 | ss_cold | int2 extracted | sw2r (deck) |
| alias (project row) | at least 40 dB | 12.198 dB (missed; 19.210 ss_cold, 17.334 ff_hot) | 12.20 (19.21, 17.34) | tt | int2 extracted | alias |
| alias_mismatch (project row) | at least 40 dB | 12.183 dB (missed; range 12.183 to 12.242, 4 samples) | 12.19 to 12.24 | tt | int2 extracted | alias |

- hd3 sits at the numerical floor of a 1 ns transient, where any change in how the run is set up moves it by several dB (benches/README.md, section Comparison with the command benches). Its output amplitude (0.39084 V) and clock sidebands (-49.83 and -49.86 dBc) did not move, and it stays 32 dB inside the stretch row.
- restart.recover_us is the time until the outputs re-enter a 10 mV band around their final value after the hold, so a ripple that brushes the band edge moves it. At tt it read 0.3913 us with the analog clock and 0.3787 us with the digital one (make profile), and 0.570 against 0.56 us at ff_hot here.

The four planted faults were each caught in the same run: the Miller capacitors ahead of their nulling resistors by pm_opamp, int1's R3 and RQ inputs swapped at the top level by model_gain, a register without reset in the generator by logic_reset (all three in signoff/saltune.toml), and a missing via in int2's R1 by int2's LVS. int2's own run passed DRC in the KLayout and Magic decks and LVS. signoff/pending holds the project's own rows noise_stretch and startup_detect_margin, each with its analysis and recorded attempts (doc/corners.md, doc/failures/startup-detect-margin.md), the alias rows, open until the branches are interleaved (doc/alias.md), and the two drawn rows not built yet (pm_int1, cutoff_core).

Other figures printed by the same run:

- Trim at 27 C picks code 8 at tt (-0.80%), code 13 at ss_cold (+2.94%) and code 3 at ff_hot (+0.78%). The drift from the trim is -3.2 to -3.4% at 85 C and +2.8 to +3.1% at -40 C.
- filter_sine: 5.994 dB at 100 kHz and 2.980 dB at 500 kHz. The biquad from the same corner's ramp slopes reads 0.072 dB lower at 500 kHz. The ramp bench sees each branch through its 100 Ohm source and parked resistor, about 1% low (doc/design_review.rst, row 6), and the model, which carries that, agrees with the transistors within 0.032 dB.
- model: the model's gain at 500 kHz is 2.946 dB against the transistors' 2.977 dB at mid code, and its cutoff rises with every code at tt (doc/model.md).
- hd3: the tone's sidebands at 10 MHz +- 125 kHz are -49.8 and -49.9 dBc, and at the 5 MHz alternation -69.8 and -69.8 dBc.
- power: 3.28 mW analog and 0.07 mW for the generator as kit-cell transistors.
- duty_flow: 126 cells and 1112 um^2 of cells in a 58 x 58 um core (doc/logic.md).

The datasheet (doc/datasheet.md) gives every row with its minimum, typical and maximum, the ports, the trim, power by block, area, output offset and the known limits. Records outside CI: the model at three corners (doc/model.md), the crossings of the ranges (doc/crossings.md), the code table (doc/level_table.md), noise, 15 against 20 pF and the mid-step trim (doc/corners.md), int1's load (doc/int1_output.md), the mismatch of the start-up detect (doc/mismatch.md), output offset (doc/offset.md), power by block (doc/power.md), area (doc/area.md) and blocker folding (doc/alias.md).

![Code range](doc/code_range.png)

![Frequency response](doc/frequency_response.png)

![Sine test](doc/filter_sine.png)

The code range and sine plots come from `make plots` on the CI run of commit 7241fc1, whose figures the run above repeats within 0.04%, and the frequency response from `make model-records` at commit adbf69f. Each is committed with its generator.

## CI cost

A clean-clone `.ci/run` of 3efeaf2 took 3685 s on 8 cores. The run above took 1714 s: about 2.5 minutes of installs, builds, pytest (75 s) and signoff/int2.toml (51 s), 1279 s for the rows of signoff/saltune.toml and 281 s for its three planted faults, which signoff runs after the rows (the model_gain fault reruns the 260 s model bench alone). Three changes made the cut, and no circuit changed:

- The generator's RTL takes its 160 MHz clock from a digital oscillator in every deck that runs it through d_cosim, so the 64 breakpoints a period of the analog clock are gone, and its outputs come 1.5 ns after the clock so that d_cosim never truncates a step (benches/README.md, section Clocks; doc/failures/cosim-time-reversal.md). Transient runs with the generator take 240 to 290 time points a switching period in place of 640 to 700.
- The benches that read only the cutoff (every trim, code_range and cutoff) fit their ramps over 16 periods in place of 23, which moves no cutoff by more than 0.016% (benches/README.md, section Ramp windows).
- alias is listed first, since signoff starts the runs in the order of the file, and the other benches follow by the length of their single runs. At 3efeaf2 its seven runs of about 1,100 CPU s started last.

CPU of each bench in CI, summed over its points: the 3efeaf2 column holds the command benches' cpu_s sums of that run as recorded in the design review of the staged slices (the decks printed none then), and this run's column comes from `python -m saltune.profile build/signoff/saltune/spec BENCHES --every-point` on its folder. One run at tt of each, before and after, with time points and matrix load, is in benches/README.md (section Profile).

| Bench | Points in CI | CPU s, 3efeaf2 | CPU s, this run |
|---|---|---|---|
| alias | 7 | 7860 | 3397 |
| cutoff | 20 | 7440 | 2379 |
| code_range | 3 | 3420 | 977 |
| noise | 3 | 1010 | 429 |
| filter_sine | 1 | 510 | 180 |
| model | 1 | 370 | 259 |
| power | 1 | not printed | 285 |
| restart | 3 | not printed | 257 |
| startup | 3 | not printed | 203 |
| hd3 | 1 | not printed | 127 |
| filter_step | 3 | not printed | 109 |
| loop | 3 | not printed | 92 |
| int2_loop (signoff/int2.toml) | 3 | not printed | 50 |
| sw2r | 3 | not printed | 1 |

The simulated benches now take about 8,750 CPU s, so 1279 s of wall time for the rows is within a fifth of a perfectly packed 8 cores. The rest of the 30-minute aim is set by the serial parts around them.

### Cost of the interleaved slices

One ramp evaluation and one alias blocker run were timed at tt (27 C, 1.8 V, code 8, int2 as schematic) in a scratch copy that was not committed, with the digital clock and the 1.5 ns generator delay. int1's three branches were split into four slices each (units 0.69 um wide at the same length, connecting gates a quarter of the branch's width, parking gates of 0.42 um), driven by four buf_4 and nonoverlap copies from the generator's duty line delayed by 0, 25, 50 and 75 ns; stage two slices int2's branch too. Each figure is the ngspice run's own CPU (median of two to four runs on a shared machine):

| Run | Unsliced | Stage one (int1 sliced) | Stage two (both sliced) |
|---|---|---|---|
| ramp evaluation, CPU s | 25.7 | 245 (9.5x) | 303 (11.9x) |
| ramp evaluation, time points a period | 289 | 796 | 786 |
| blocker run, 23 us, CPU s | 141 | 1075 (9.8x) | 1199 (10.2x) |
| blocker run, time points a period | 266 | 747 | 744 |
| whole filter, MOSFETs | 159 | 435 | 471 |
| ramp deck, MOSFETs | 239 | 719 | 791 |

The slices cost about ten times the CPU, not the three times of the transistor count: the four phase sets quadruple the edges, which gives 2.75 times the time points, and each point costs 3.5 to 4 times as much, with 3.3 times the Newton iterations. A pattern that repeats every four periods also needs half windows of 5 periods (22 periods an evaluation in place of 16).

Projected from this run's CPU with these ratios (ramp evaluations x9.5 x1.375 and x11.9 x1.375, whole-filter runs x9.8 and x10.2, the .ac and .noise benches x3), the rows of signoff/saltune.toml take about 97,000 CPU s in stage one and 112,000 CPU s in stage two, 200 and 233 minutes on 8 cores even perfectly packed, and the model_gain fault adds about 40 minutes alone. Both stages pass 90 minutes by far, so the next levers come before the slices:

- A trim from two or three ramp evaluations in place of five, from the measured slope of the code table (every cutoff, alias, noise and filter_sine run trims, and trims are five sixths of the cutoff bench).
- The alias window at 10 us with folds on odd multiples of 100 kHz, 13 us a run in place of 23.
- The ramp deck's next-stage loads on the core's own phase paths, and KLU for the larger matrices of the transient decks (not for .noise).
- The model_gain fault moved to a short bench, since faults run after the rows.

By the same arithmetic these together bring stage one to about half of its projection, still near 100 minutes on 8 cores, so the sliced CI also needs fewer runs of the rows, and that is decided before the slices are built.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with venv (gdstk comes into the venv), the sky130A kit under `$PDK_ROOT` and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

PDK_ROOT and FLOW_HOME must be set; nothing falls back to a default folder.

Main job, the whole filter at tt, 27 C and 1.8 V: the trimmed cutoff, the gain at 500 kHz against 100 kHz and HD3, with the plot of the sine test in build/plots (about 7 minutes on 3 cores; `make plots` writes the plots of doc/ from a whole run):

    make sim

Tests (pytest on the Python package, the RTL testbenches and the model, then int2's layout and `signoff run` on each configuration in signoff/):

    make test

Other targets:

| Target | What it does |
|---|---|
| `make gmid` | gm/ID tables under build/gmid |
| `make sizing` | the sizing report that the SPICE sizes quote |
| `make logic` | the generator for d_cosim and its gate-level netlist |
| `make layout` | build/gds/int2.gds from layout/int2.py |
| `make layout-plot` | doc/int2_layout.png from that GDS |
| `make levels` | ramp-slope cutoffs against the level at the three corners and the code table derived from them (doc/level_table.md), outside CI |
| `make crossings` | each block's shortest bench and the code range at the crossings of the ranges (doc/crossings.md), outside CI |
| `make model-records` | the model at each corner's parameters (frequency response at codes 0, 8 and 15; at tt the clock sidebands, a code change and the clock's duty cycle), transistor points at tt, and doc/frequency_response.png (doc/model.md), outside CI |
| `make offset` | output offset over 30 mismatch samples at tt (doc/offset.md), outside CI; `make step-plot` draws doc/filter_step.png from it |
| `make power-blocks` | supply power of each block at tt (doc/power.md), outside CI |
| `make area` | area estimate of each block and of the macro (doc/area.md) |
| `make profile` | one run of every simulated bench of CI at tt, and its CPU, time points a period and matrix load share (benches/README.md, section Profile) |

benches/records.toml holds the other runs outside CI that doc/corners.md, doc/mismatch.md, doc/int1_output.md and benches/README.md (ramp_windows) record.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file: bias, vcm_ref, ota, cmfb, tgate, cint, sw2r, nonoverlap, int1, int2, saltune_core |
| layout/ | int2's gdstk script: top cell, amplifier, capacitor array, branch resistors and gates, kit devices from Magic's generators, the plot |
| rtl/ | duty_gen.sv, its self-checking testbench and its reset testbench |
| model/ | the real-number model of the core in SystemVerilog and its tone and ramp testbenches |
| logic/ | Yosys scripts, the OpenROAD flow's configuration, constraints and timing script, and make rules for the generator |
| saltune/ | gm/ID tables, sizing, worst-slope function, measurements, trim, level table, the model's parameters, the post scripts of the decks, the command benches and the logic benches |
| benches/ | the plain decks and their include files (benches/README.md), block benches, and the configurations of the runs outside CI |
| signoff/ | the two configurations (saltune and int2), the locked limits' copies and the pending list |
| tests/ | pytest tests, cases and the planted faults |
| doc/ | review table, layout, corner and crossing records, design failure notes, plots |
