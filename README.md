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

int2 is drawn (doc/layout.md, doc/int2_layout.png): 310 x 226 um, int2.area_um2 = 70060. Every figure below comes from the CI run `bash .ci/run` on a clean clone of commit 7241fc1 (2026-12-23, 8 cores, empty HOME), which runs pytest, `make layout` and `signoff run` on signoff/int2.toml and signoff/saltune.toml, at the three locked corners (tt 27 C 1.8 V; ss_cold -40 C 1.7 V with res and cap high; ff_hot 85 C 1.9 V with res and cap low). In signoff/saltune.toml every bench simulates int2's extraction (Magic, capacitance only) and every other block as its schematic (transistor-level SPICE with junction areas and estimated wire loads); signoff's own table calls that "met on the schematic", since the other blocks are not drawn. pm_int2 comes from signoff/int2.toml, with int2 extracted and int1 as schematic. The bench is named beside each figure, and CPU time is the sum over that bench's runs in the same CI run.

| Row | Limit | Worst figure | Where | Netlist | Bench | CPU |
|---|---|---|---|---|---|---|
| range_low | at most 440 kHz | 429.62 kHz | ff_hot, 27 C | int2 extracted | code_range | 2108 s (3 runs) |
| range_high | at least 560 kHz | 573.35 kHz | ss_cold, 27 C | int2 extracted | code_range | |
| code_step | at most 7% | 6.13% | tt, 27 C | int2 extracted | code_range | |
| cutoff_trimmed | 460 to 540 kHz | 530.55 kHz (range 479.3 to 530.55) | ss_cold, -40 C, 1.9 V | int2 extracted | cutoff | 4640 s (20 runs) |
| cutoff_trimmed_mismatch | 460 to 540 kHz | 478.67 kHz (range 478.67 to 511.4, 4 samples) | tt, 85 C | int2 extracted | cutoff | |
| noise (estimate from .noise) | at most 60 nV/rtHz | 48.47 nV/rtHz | ff_hot, trimmed code | int2 extracted | noise | 660 s (3 runs) |
| noise_stretch | at most 45 nV/rtHz | 48.47 nV/rtHz (missed, stretch) | ff_hot, trimmed code | int2 extracted | noise | |
| hd3 | at most -50 dBc | -102.6 dBc | tt | int2 extracted | hd3 | 176 s |
| hd3_stretch | at most -60 dBc | -102.6 dBc (met) | tt | int2 extracted | hd3 | |
| pm_opamp | at least 55 deg | 65.93 deg | ss_cold | int2 extracted | loop | 67 s (3 runs) |
| pm_cmfb | at least 55 deg | 63.47 deg | ff_hot | int2 extracted | loop | |
| pm_int2 | at least 55 deg | 63.47 deg (69.42 tt, 67.98 ss_cold) | ff_hot | int2 extracted | int2_loop | 41 s (3 runs) |
| startup | at most 10 us | 1.02 us | ss_cold | int2 extracted | startup | 312 s (3 runs) |
| power | at most 6 mW | 3.35 mW | tt | int2 extracted | power | 145 s |
| lowpass_typ | -3.7 to -2.3 dB | -3.015 dB | tt | int2 extracted | filter_sine | 362 s |
| lowpass_corners | 5.5 to 6.5 dB | 6.06 dB (range 5.98 to 6.06) | ss_cold | int2 extracted | filter_step | 152 s (3 runs) |
| restart (project row) | at most 5 us | 0.55 us | ff_hot | int2 extracted | restart | 370 s (3 runs) |
| gate_ron (project row) | at most 1% of R1 | 0.71% | ss_cold | int2 extracted | sw2r | 182 s (3 runs) |
| model_gain | -0.2 to 0.2 dB | not measured | | | model not built | |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not measured | | | not built | |

int2's own run (signoff/int2.toml) ended SIGNOFF PASS: DRC clean in the KLayout and Magic decks, LVS matched (99 devices, 14 ports), the extraction simulated by int2_loop, and the planted layout fault (tests/faults/missing_r1n_via.patch) caught by LVS. The run of signoff/saltune.toml ended SIGNOFF OPEN, with only the rows of parts not yet built failing, each listed in signoff/pending, and its planted circuit fault (tests/faults/miller_before_nulling.patch) caught by pm_opamp. The whole CI run took 1395 s on 8 cores, of which saltune's spec check took 1310 s. A second CI run on a clean clone of commit 162e773, after a refactor of the bench helpers, gave the same figures in every row and took 1418 s. The CPU time of all benches together is about 153 minutes; the extraction and the ramp bench's real load on int1 (doc/int1_output.md) make the ramp benches about twice as slow as with the schematic of int2.

Other figures printed by the same run:

- Trim at 27 C picks code 8 at tt (-0.83%), code 13 at ss_cold (+2.92%) and code 3 at ff_hot (+0.75%). The drift from the trim is -3.1 to -3.3% at 85 C and +2.9 to +3.1% at -40 C.
- filter_sine: 5.995 dB at 100 kHz and 2.980 dB at 500 kHz. The biquad from the same corner's ramp slopes gives -3.088 dB at 500 kHz relative to 100 kHz, so the transistors read 0.073 dB higher, against the 0.05 dB of the plan. At code 0, which does not switch, the difference is 0.13 dB (doc/corners.md), so it does not come from the switching alone; it stays in signoff/pending for the model.
- loop: differential unity-gain frequency 103 to 318 MHz, int1's tail VDS - VDSAT 0.137 V at ss_cold, first-stage common mode 0.914 V at ss_cold, second-stage current 319 to 330 uA.
- power: 3.28 mW analog and 0.07 mW for the generator as kit-cell transistors.

Records outside CI: the crossings of the ranges (doc/crossings.md), the code table and the range's centring (doc/level_table.md), noise at the trimmed code, 15 against 20 pF, the mid-step trim and the gain over the codes (doc/corners.md), int1's load and its common-mode spikes (doc/int1_output.md), and the mismatch of the start-up detect (doc/mismatch.md).

![Code range](doc/code_range.png)

![Sine test](doc/filter_sine.png)

The two plots are made by `make plots` (saltune/plots.py) from the build of that CI run, with the plot titles of the commit after it, and are committed with their generator.

## Running it

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic, Netgen and KLayout, Python 3.11 with venv (gdstk comes into the venv), the sky130A kit under `$PDK_ROOT` and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

Main job, the whole filter at typical (trimmed cutoff, gain at 500 kHz against 100 kHz, HD3, and the plot of the sine test):

    make sim

Tests (pytest on the Python package and the RTL testbench, then int2's layout and `signoff run` on each configuration in signoff/):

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

benches/records.toml holds the other runs outside CI that doc/corners.md, doc/mismatch.md and doc/int1_output.md record.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file: bias, vcm_ref, ota, cmfb, tgate, cint, sw2r, nonoverlap, int1, int2, saltune_core |
| layout/ | int2's gdstk script: top cell, amplifier, capacitor array, branch resistors and gates, kit devices from Magic's generators, the plot |
| rtl/ | duty_gen.sv and its Icarus testbench |
| logic/ | Yosys script and make rules for the generator |
| saltune/ | gm/ID tables, sizing, worst-slope function, measurements, trim, level table, the command benches |
| benches/ | the plain noise deck, block benches, and the configurations of the runs outside CI |
| signoff/ | the two configurations (saltune and int2), the locked limits' copies and the pending list |
| tests/ | pytest tests, cases and the planted faults |
| doc/ | review table, layout, corner and crossing records, design failure notes, plots |
