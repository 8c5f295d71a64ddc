# saltune datasheet

saltune is a trimmed second-order Butterworth lowpass hard macro on SKY130 with a 500 kHz cutoff, held within 8% after a production trim at 27 C. It is the receive baseband channel filter of a low-power radio and runs from one 1.7 to 1.9 V supply at -40 to 85 C.

The filter is a fully differential Tow-Thomas loop of two active-RC integrators. Every resistor of the loop is a switched-2R branch: two res_high_po resistors, R1 and R2 = 9/4 R1, are switched onto the op-amp's summing node by transmission gates on two non-overlapping 10 MHz phases. The share of the period on R1 sets the branch conductance between 1/R2 and 1/R1, so the duty cycle tunes RC. A 4-bit trim code selects one of 65 duty levels, which a small logic block derives from a 160 MHz clock. The passband gain is 6 dB (Rin = R/2).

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

Each bracketed resistor is a switched-2R branch. int1 and int2 each hold a two-stage Miller op-amp, its resistive-sense CMFB and 14.9 pF per side of MIM capacitance.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one supply for the analog core and the logic |
| inp, inn | input | differential input, common mode at vcm within 50 mV; each input sees Rin's branch (about 10 kOhm at mid code) |
| outp, outn | output | lowpass output, common mode at vcm, drives 2 pF per side |
| vcm | output | vdd/2 from a 180 kOhm + 180 kOhm divider, decoupled by 2.5 pF to each rail. Output impedance 90 kOhm at DC, 30 kOhm at 1 MHz and 3.1 kOhm at 10 MHz (vcm_ref alone, tt). It takes no DC load: 1 uA moves it by 90 mV. It is meant for the gates of the preceding stage's common-mode loop |
| ibias | input | 10 uA into an NMOS diode |
| clk | input | 160 MHz, 50% duty cycle |
| rst_n | input | asynchronous reset of the duty generator, active low; reset holds every branch on R2 (level 0) |
| code[3:0] | input | trim code, taken once per 10 MHz period |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Input common mode | vcm +- 50 mV |
| Signal | 0.4 Vpp differential for the HD3 figure; each output swings 0.25 to 1.45 V |
| Source impedance | 100 Ohm per side in every bench |
| Load | 2 pF per side |
| Clock | 160 MHz; 45 to 55% duty moves the cutoff by +-0.2% (model) |

## Trim

The trim runs at 27 C and 1.8 V. The code is binary-searched against a cutoff of 500 kHz, and of the two codes that bracket it the one nearer 500 kHz is kept. In the benches the cutoff is the -3 dB point of the biquad from the integrators' ramp slopes, as the specification defines it; on a tester it is the measured -3 dB point of the filter. A code may change while the filter runs: it is taken at the next period boundary, and with 0.1 V DC at the input the output moved by 0.22 mV at most from code 0 to 15 (model record, doc/model.md).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Level (of 64) | 0 | 3 | 6 | 9 | 12 | 15 | 19 | 23 | 27 | 31 | 36 | 41 | 46 | 52 | 58 | 64 |

Level L puts L/64 of the period on R1. An odd level alternates its two neighbouring counts of 3.125 ns half slots in successive periods, which adds a 5 MHz component far outside the band.

## Results

Every figure below comes from the CI run `bash .ci/run` on a clean clone of commit b4a7481 (empty HOME, 8 cores, 1919 s), which ended SIGNOFF PASS on signoff/int2.toml and on signoff/saltune.toml, unless the row names another run. The corners are tt (27 C, 1.8 V), ss_cold (-40 C, 1.7 V, res and cap high) and ff_hot (85 C, 1.9 V, res and cap low); a row with conditions of its own holds them at every corner. Netlists: "int2 extracted" means int2's Magic extraction (capacitance only) with every other block as its schematic (transistors with junction areas and estimated wire loads); "model" compares the real-number model with that netlist.

| Row | Limit | Min | Typ (tt) | Max | Worst at | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| range_low, cutoff at code 0, 27 C | at most 440 kHz | 256.5 kHz | 325.9 kHz | 429.6 kHz | ff_hot | code_range | int2 extracted |
| range_high, cutoff at code 15, 27 C | at least 560 kHz | 573.3 kHz | 728.9 kHz | 960.4 kHz | ss_cold | code_range | int2 extracted |
| code_step, 27 C | at most 7% | 6.08% | 6.13% | 6.13% | tt | code_range | int2 extracted |
| cutoff_trimmed, -40 and 85 C, 1.7 and 1.9 V | 460 to 540 kHz | 479.3 kHz | 495.8 kHz (27 C, 1.8 V, `make sim` at commit 92845cf) | 530.5 kHz | ss_cold, -40 C, 1.9 V | cutoff | int2 extracted |
| cutoff_trimmed_mismatch, 4 samples at tt, -40 and 85 C | 460 to 540 kHz | 478.7 kHz | | 511.4 kHz | 85 C, sample 4 | cutoff | int2 extracted |
| noise at 100 kHz, estimate from .noise | at most 60 nV/rtHz | 38.6 | 42.5 | 48.5 | ff_hot, trimmed code | noise | int2 extracted |
| noise_stretch | at most 45 nV/rtHz | 38.6 | 42.5 | 48.5 (missed) | ff_hot, trimmed code | noise | int2 extracted |
| hd3, 0.4 Vpp at 125 kHz, mid code | at most -50 dBc | | -107.8 dBc | | tt | hd3 | int2 extracted |
| hd3_stretch | at most -60 dBc | | -107.8 dBc | | tt | hd3 | int2 extracted |
| pm_opamp | at least 55 deg | 65.9 deg | 73.9 deg | 73.9 deg | ss_cold | loop | int2 extracted |
| pm_cmfb | at least 55 deg | 63.5 deg | 69.4 deg | 76.7 deg | ff_hot | loop | int2 extracted |
| pm_int2 | at least 55 deg | 63.5 deg | 69.4 deg | 69.4 deg | ff_hot | int2_loop | int2 extracted |
| startup | at most 10 us | 0.95 us | 0.97 us | 1.02 us | ss_cold | startup | int2 extracted |
| power, mid code, clocks running | at most 6 mW | | 3.345 mW | | tt | power | int2 extracted, generator as kit-cell transistors |
| lowpass_typ, 500 kHz against 100 kHz, trimmed | -3.7 to -2.3 dB | | -3.015 dB | | tt | filter_sine | int2 extracted |
| lowpass_corners, passband gain | 5.5 to 6.5 dB | 5.978 dB | 5.985 dB | 6.061 dB | ss_cold | filter_step | int2 extracted |
| model_gain, model minus transistors at 500 kHz | -0.2 to 0.2 dB | | -0.035 dB | | tt | model | model against int2 extracted |
| logic_bench, failed checks | 0 | | 0 | | | duty_bench | RTL and kit-cell netlist |
| logic_reset, unknown after reset | 0 | | 0 | | | duty_reset | RTL and kit-cell netlist |
| logic_setup, slow and fast, 5% derate | at least 0 ns | | 0.461 ns | | slow | duty_flow | routed generator |
| logic_hold | at least 0 ns | | 0.103 ns | | fast | duty_flow | routed generator |
| logic_route, router violations | 0 | | 0 | | | duty_flow | routed generator |
| restart (project row) | at most 5 us | 0.16 us | 0.39 us | 0.56 us | ff_hot | restart | int2 extracted |
| gate_ron against R1 (project row) | at most 1% | 0.41% | 0.45% | 0.71% | ss_cold | sw2r | int2 extracted |

The trim picks code 8 at tt, 13 at ss_cold and 3 at ff_hot. The cutoff drifts by +2.9 to +3.1% at -40 C and by -3.1 to -3.3% at 85 C from its 27 C value, and the 27 C residue of the trim is -0.83% (tt), +2.92% (ss_cold) and +0.75% (ff_hot).

## Clock sidebands

At tt and mid code with the HD3 tone (125 kHz, 0.4 Vpp differential), from the hd3 bench of the CI run above (transistors, int2 extracted) and from the model (`make model-records` at commit adbf69f):

| Sideband | Transistors | Model |
|---|---|---|
| 10 MHz - 125 kHz | -49.8 dBc | -49.9 dBc |
| 10 MHz + 125 kHz | -49.9 dBc | -49.9 dBc |
| 5 MHz - 125 kHz (alternation of odd levels) | -69.8 dBc | -69.8 dBc |
| 5 MHz + 125 kHz | -69.9 dBc | -69.8 dBc |

## Output offset

Over 30 fixed-seed mismatch samples at tt, mid code, inputs at vcm (`make offset` at commit 854287d, int2 extracted, doc/offset.md):

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| differential output offset | 0.97 mV | 4.94 mV | 8.69 mV |
| the same, input-referred | 0.49 mV | 2.47 mV | 4.34 mV |
| output common mode against vcm | 1.17 mV | 13.2 mV | 33.4 mV |

## Power by block

At tt, mid code, clocks running, inputs at vcm (`make power-blocks` at commit 5e02b16, int2 extracted, doc/power.md). The sum agrees with the power bench within 0.01%.

| Block | Power (mW) |
|---|---|
| int1 (op-amp and CMFB) | 1.583 |
| int2 (op-amp and CMFB) | 1.583 |
| nonoverlap | 0.080 |
| duty generator, kit-cell transistors | 0.068 |
| ibias pin | 0.020 |
| vcm_ref | 0.009 |
| buf_4 | 0.001 |
| total | 3.345 |

## Area

int2 is drawn (310 x 226 um, 70060 um2, DRC- and LVS-clean). Every other analog block is an estimate from its device areas, scaled by the layout factor that int2's drawing gives (3.05 over its own device sum), so these figures are estimates (`make area` at commit 5e02b16, doc/area.md). The generator is taken at its routed core from the flow (58 x 58 um).

| Block | Area (um2) | Source |
|---|---|---|
| int2 | 70060 | drawn |
| int1 | 80094 | estimate |
| vcm_ref | 9259 | estimate |
| bias | 3484 | estimate |
| nonoverlap | 564 | estimate |
| buf_4 | 8 | cell area |
| duty_gen | 3363 | routed core, duty_flow |
| total | 166831 | without top-level routing or a pin ring |

![int2 layout](int2_layout.png)

## Plots

![Frequency response](frequency_response.png)

Model curves at each corner's parameters and transistor points at tt (`make model-records` at commit adbf69f, int2 extracted).

![Code range](code_range.png)

Cutoff from ramp slopes against the code at 27 C at the three corners (`make plots` from the CI run of commit 7241fc1; the circuits and the code table have not changed since, and the CI run above gave the same range figures).

![Step response](filter_step.png)

0.2 V differential step at mid code, tt, int2 extracted (`make offset` at commit 854287d, the run without mismatch).

## Known limits

- The noise is an estimate from .noise with the phases held static, since ngspice has no periodic noise analysis. The op-amp noise that the switching folds down is not in it. The stretch row (45 nV/rtHz) is missed at ff_hot's trimmed code. 20 pF per integrator would meet it by 2% at the cost of 22 capacitor units in place of 16 and a redrawn int2 (doc/corners.md).
- The start-up detect has no margin under mismatch. In one of four fixed-seed samples int2's start-up line sits at its trip point in normal operation, and at ss_cold two samples find their operating point only by a transient. The filter works in those samples, and without mismatch the detect recovers a latched filter at every corner (doc/failures/startup-detect-margin.md, doc/mismatch.md).
- The cutoff rows come from ramp slopes, as the specification defines them. At mid code and tt the model's -3 dB point (496.3 kHz) lies within 0.1% of the ramp-slope cutoff (495.8 kHz). The ramps read each branch about 1% low through their 100 Ohm source, and the switched loop with its op-amps sits about as far below the biquad of its averaged conductances (doc/model.md).
- HD3 near -100 dBc sits at the transient's numerical floor, so the figure moves by several dB with the simulator's settings (benches/README.md). It is 47 dB inside the stretch row.
- Only int2 is drawn. The other blocks are simulated as schematics with estimated wire loads, and their areas are estimates.
- The model is differential and linear: no common mode, noise, slew, distortion, offset or mismatch.
