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
Each bracketed resistor is a switched-2R branch (circuits/sw2r.spice). int1 and int2 each hold an ota, its cmfb and 15 pF per side; saltune_core holds buf_4 and everything after it.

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

Every figure below comes from the schematic (transistor-level SPICE with junction areas and estimated wire loads, no layout yet), in the CI run `bash .ci/run` on a clean clone of commit 0cb4427 (2026-12-23, 8 cores), which runs `signoff run signoff/saltune.toml`, at the three locked corners (tt 27 C 1.8 V; ss_cold -40 C 1.7 V with res and cap high; ff_hot 85 C 1.9 V with res and cap low). The bench is named beside each figure. CPU time is the sum over the bench's runs in that same whole run.

| Row | Limit | Worst figure | Where | Bench | CPU |
|---|---|---|---|---|---|
| range_low | at most 440 kHz | 427.5 kHz | ff_hot, 27 C | code_range | 776 s (3 runs) |
| range_high | at least 560 kHz | 566.4 kHz | ss_cold, 27 C | code_range | |
| code_step | at most 7% | 6.46% | ff_hot, 27 C | code_range | |
| cutoff_trimmed | 460 to 540 kHz | 474.4 kHz (range 474.4 to 522.6) | tt, 85 C, 1.7 V | cutoff | 1676 s (20 runs) |
| cutoff_trimmed_mismatch | 460 to 540 kHz | 474.4 kHz (4 samples, both ends) | tt, 85 C | cutoff | |
| noise (estimate from .noise) | at most 60 nV/rtHz | 44.6 nV/rtHz | ff_hot | noise | 3 s a run (signoff sim at tt) |
| noise_stretch | at most 45 nV/rtHz | 44.6 nV/rtHz (met) | ff_hot | noise | |
| hd3 | at most -50 dBc | -92.4 dBc | tt | hd3 | 108 s |
| hd3_stretch | at most -60 dBc | -92.4 dBc (met) | tt | hd3 | |
| pm_opamp | at least 55 deg | 65.3 deg | ss_cold | loop | 41 s (3 runs) |
| pm_cmfb | at least 55 deg | 70.0 deg | ff_hot | loop | |
| startup | at most 10 us | 1.02 us | ss_cold | startup | 187 s (3 runs) |
| power | at most 6 mW | 3.34 mW | tt | power | 163 s |
| lowpass_typ | -3.7 to -2.3 dB | -3.075 dB | tt | filter_sine | 176 s |
| lowpass_corners | 5.5 to 6.5 dB | 6.07 dB (range 5.98 to 6.07) | ss_cold | filter_step | 87 s (3 runs) |
| restart (project row) | at most 5 us | 0.53 us | ff_hot | restart | 240 s (3 runs) |
| gate_ron (project row) | at most 1% of R1 | 0.71% | ss_cold | sw2r | 71 s (3 runs) |
| model_gain | -0.2 to 0.2 dB | not measured | | model not built | |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not measured | | not built | |

The whole CI run took 554 s on 8 cores, of which the spec check took 514 s, and ended SIGNOFF OPEN, with only the rows of parts not yet built failing, each listed in signoff/pending. The CPU time of all benches together is about 56 minutes, so a 2-core machine would need about 30 minutes.

Other figures printed by the same run (a whole `signoff run` just before it gave the same figures):

- Trim at 27 C picks code 8 at tt (490.5 kHz, -1.9%), code 13 at ss_cold (-0.4%) and code 3 at ff_hot (-1.7%). The drift from the trim is -3.2 to -3.4% at 85 C and +2.8 to +3.1% at -40 C.
- filter_sine: 5.995 dB at 100 kHz and 2.920 dB at 500 kHz. The biquad from the same corner's ramp slopes gives -3.180 dB at 500 kHz relative to 100 kHz, so the transistors read 0.10 dB higher. A scratch run outside CI with an ideal op-amp of about 2 GHz gain-bandwidth in place of ota read 0.098 dB, so the difference comes with the switched branches, not with the op-amps' gain-bandwidth, and the model will have to carry it.
- loop: differential unity-gain frequency 110 to 320 MHz, tail VDS - VDSAT 0.137 V at ss_cold, first-stage common mode 0.914 V at ss_cold, second-stage current 319 to 330 uA.
- sw2r: G(n)/G(0) against the ideal 1 + 1.25 n/32 reads -0.2% at n = 1 and -0.6 to -0.7% at n = 32 on the R2 branch (int2), and down to -2.4% at n = 31 and 32 on int1's R3 and RQ branches (ff_hot), where the gate resistance and int1's lower loop gain read as lost conductance. At n = 1 every branch reads below the ideal ratio, not above it as a charge dump at reconnection would make it.
- power: 3.27 mW analog and 0.07 mW for the generator as kit-cell transistors (82 cells).

![Code range](doc/code_range.png)

![Sine test](doc/filter_sine.png)

The two plots are made by `make plots` (saltune/plots.py) from that whole run and are committed with their generator.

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
