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

int2 is drawn (doc/layout.md, doc/int2_layout.png): 310 x 226 um, int2.area_um2 = 70060. Every figure below comes from the CI run `bash .ci/run` on a clean clone of commit b4a7481 (2026-12-23, 8 cores, empty HOME), which runs pytest (325 tests), `make layout` and `signoff run` on signoff/int2.toml and signoff/saltune.toml at the three locked corners (tt 27 C 1.8 V; ss_cold -40 C 1.7 V with res and cap high; ff_hot 85 C 1.9 V with res and cap low). Both configurations ended SIGNOFF PASS, and the whole run took 1919 s. `signoff run --release` on both configurations in the same clone afterwards also ended SIGNOFF PASS. A second CI run on a clean clone of commit b2e2a70, which changes only docs, gave the same figure in every row and took 2038 s. In signoff/saltune.toml every bench simulates int2's extraction (Magic, capacitance only) and every other block as its schematic (transistor-level SPICE with junction areas and estimated wire loads); signoff's own table calls that "met on the schematic", since the other blocks are not drawn. pm_int2 comes from signoff/int2.toml, with int2 extracted and int1 as schematic. CPU time is the sum over the bench's runs as the command benches print it; the plain decks print none.

| Row | Limit | Worst figure | Where | Netlist | Bench | CPU |
|---|---|---|---|---|---|---|
| range_low | at most 440 kHz | 429.62 kHz | ff_hot, 27 C | int2 extracted | code_range | 2472 s (3 runs) |
| range_high | at least 560 kHz | 573.35 kHz | ss_cold, 27 C | int2 extracted | code_range | |
| code_step | at most 7% | 6.13% | tt, 27 C | int2 extracted | code_range | |
| cutoff_trimmed | 460 to 540 kHz | 530.55 kHz (range 479.3 to 530.55) | ss_cold, -40 C, 1.9 V | int2 extracted | cutoff | 5506 s (20 runs) |
| cutoff_trimmed_mismatch | 460 to 540 kHz | 478.67 kHz (range 478.67 to 511.4, 4 samples) | tt, 85 C | int2 extracted | cutoff | |
| noise (estimate from .noise) | at most 60 nV/rtHz | 48.47 nV/rtHz | ff_hot, trimmed code | int2 extracted | noise | 753 s (3 runs) |
| noise_stretch | at most 45 nV/rtHz | 48.47 nV/rtHz (missed, stretch) | ff_hot, trimmed code | int2 extracted | noise | |
| hd3 | at most -50 dBc | -107.77 dBc | tt | int2 extracted | hd3 (deck) | |
| hd3_stretch | at most -60 dBc | -107.77 dBc (met) | tt | int2 extracted | hd3 (deck) | |
| pm_opamp | at least 55 deg | 65.93 deg | ss_cold | int2 extracted | loop | 72 s (3 runs) |
| pm_cmfb | at least 55 deg | 63.47 deg | ff_hot | int2 extracted | loop | |
| pm_int2 | at least 55 deg | 63.47 deg (69.42 tt, 67.98 ss_cold) | ff_hot | int2 extracted | int2_loop | |
| startup | at most 10 us | 1.02 us | ss_cold | int2 extracted | startup (deck) | |
| power | at most 6 mW | 3.345 mW | tt | int2 extracted, generator as kit cells | power (deck) | |
| lowpass_typ | -3.7 to -2.3 dB | -3.015 dB | tt | int2 extracted | filter_sine | 384 s |
| lowpass_corners | 5.5 to 6.5 dB | 6.061 dB (range 5.978 to 6.061) | ss_cold | int2 extracted | filter_step (deck) | |
| model_gain | -0.2 to 0.2 dB | -0.035 dB | tt | model against int2 extracted | model | 294 s |
| logic_bench | 0 failures | 0 | | RTL and Yosys netlist | duty_bench | |
| logic_reset | 0 unknown | 0 | | RTL and Yosys netlist | duty_reset | |
| logic_setup | at least 0 ns | 0.461 ns | slow corner | routed generator | duty_flow | |
| logic_hold | at least 0 ns | 0.103 ns | fast corner | routed generator | duty_flow | |
| logic_route | 0 violations | 0 | | routed generator | duty_flow | |
| restart (project row) | at most 5 us | 0.56 us | ff_hot | int2 extracted | restart (deck) | |
| gate_ron (project row) | at most 1% of R1 | 0.71% | ss_cold | int2 extracted | sw2r (deck) | |

The four planted faults were each caught in the same run: the Miller capacitors ahead of their nulling resistors by pm_opamp, int1's R3 and RQ inputs swapped at the top level by model_gain, a register without reset in the generator by logic_reset (all three in signoff/saltune.toml), and a missing via in int2's R1 by int2's LVS. int2's own run passed DRC in the KLayout and Magic decks and LVS. The only items in signoff/pending are the project's own rows noise_stretch and startup_detect_margin, each with its analysis and recorded attempts (doc/corners.md, doc/failures/startup-detect-margin.md). Since that run, the project rows alias and alias_mismatch (input blockers folded into the band, at least 40 dB below the in-band response) have been added and are open on signoff/pending: the branches fold a blocker near 10 MHz to 12.2 dB below it at tt (int2 extracted, doc/alias.md, outside CI).

Other figures printed by the same run:

- Trim at 27 C picks code 8 at tt (-0.83%), code 13 at ss_cold (+2.92%) and code 3 at ff_hot (+0.75%). The drift from the trim is -3.1 to -3.3% at 85 C and +2.9 to +3.1% at -40 C.
- filter_sine: 5.995 dB at 100 kHz and 2.980 dB at 500 kHz. The biquad from the same corner's ramp slopes reads 0.073 dB lower at 500 kHz. The ramp bench sees each branch through its 100 Ohm source and parked resistor, about 1% low (doc/design_review.rst, row 6), and the model, which carries that, agrees with the transistors within 0.035 dB.
- model: the model's gain at 500 kHz is 2.946 dB against the transistors' 2.981 dB at mid code, and its cutoff rises with every code at tt (doc/model.md).
- hd3: the tone's sidebands at 10 MHz +- 125 kHz are -49.8 and -49.9 dBc, and at the 5 MHz alternation -69.8 and -69.9 dBc.
- power: 3.28 mW analog and 0.07 mW for the generator as kit-cell transistors.
- duty_flow: 126 cells and 1112 um^2 of cells in a 58 x 58 um core (doc/logic.md).

The datasheet (doc/datasheet.md) gives every row with its minimum, typical and maximum, the ports, the trim, power by block, area, output offset and the known limits. Records outside CI: the model at three corners (doc/model.md), the crossings of the ranges (doc/crossings.md), the code table (doc/level_table.md), noise, 15 against 20 pF and the mid-step trim (doc/corners.md), int1's load (doc/int1_output.md), the mismatch of the start-up detect (doc/mismatch.md), output offset (doc/offset.md), power by block (doc/power.md), area (doc/area.md) and blocker folding (doc/alias.md).

![Code range](doc/code_range.png)

![Frequency response](doc/frequency_response.png)

![Sine test](doc/filter_sine.png)

The code range and sine plots come from `make plots` on the CI run of commit 7241fc1, whose figures the run above repeated, and the frequency response from `make model-records` at commit adbf69f. Each is committed with its generator.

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

benches/records.toml holds the other runs outside CI that doc/corners.md, doc/mismatch.md and doc/int1_output.md record.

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
