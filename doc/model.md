# Real-number model

The model (model/saltune_model.sv) is the analog core written as its equations, run in Icarus with rtl/duty_gen.sv driving its phases. Voltages are differential.

## Equations

Each integrator is an op-amp with output vo = -A(s) vx, where vx is the summing node and

    A(s) = A0 / ((1 + s A0 / GBW) (1 + s / P2))

Its summing node obeys

    (C + CX) dvx/dt = C dvo/dt + sum over branches of G (v_far - vx)

where C is the integrating capacitance and CX the rest of the summing node (op-amp input, gates and wire). Each branch conductance G is G_R1 while p1 is high, G_R2 while p2 is high and zero in the dead time. The phases follow the duty line: the edge that opens a phase closes the other at once, and the opened phase waits out its gap (GAP1 after a rising duty edge, GAP2 after a falling one).

A branch driven through a source resistance RS per side sees its pins pulled down by its own current and by its parked resistor, which joins the p and n ends across the pins on the other phase:

    v_pins = (v_source + RS G vx) / (1 + RS (G + G_parked))

In the filter only Rin has a source resistance (100 Ohm per side). R3 is crossed from int2's outputs, RQ closes int1 on itself, and R2 takes int1's output. The equations are stepped by forward Euler every 10 ps, so a gap is resolved to 10 ps (0.01% of the period). At 5, 10 and 25 ps the gain at 500 kHz agreed within 0.005 dB.

| File | Contents |
|---|---|
| model/saltune_model.sv | model_phases, model_integrator and the loop saltune_model |
| model/saltune_model_tb.sv | duty_gen and the model, a tone, a comb of tones, a DC input or a code change, and the 160 MHz clock's duty cycle |
| model/saltune_ramp_tb.sv | both integrators open, each branch stepped through 100 Ohm as the ramp bench does, with the duty held |

## Parameters

The model bench (`python -m saltune.benches model`) takes every parameter from block benches that it runs itself, at the same corner, and writes them to saltune_params.svh in its own run folder. Nothing passes between benches.

- C: an AC run of cint at 1 MHz with the kit's MIM model.
- A0, GBW, P2 and CX of each op-amp: an AC run of the op-amp and its CMFB with its real loads (its integrating capacitors to a quiet node at vcm, its own branches into the summing nodes, the branches that its outputs drive, and the pins' 2 pF for int2). A0 is the gain at 10 Hz, and GBW and P2 match the gain's magnitude and phase at the unity-gain frequency. CX is read from the summing node's admittance at 500 kHz, because the input pair's Miller capacitance falls with frequency. Both integrators use the op-amp's schematic here, since the extraction of int2 has no inner node to drive.
- GAP1 and GAP2: the share of the period that p1 and p2 lose in the core's own phase path (the noise bench's phase-width deck).
- G_R1 and G_R2 of every branch: the ramp bench at levels 0 and 64, with Rin's windows added. The model's own ramp testbench is then run with the same steps, and each conductance is scaled until the model's slopes match the transistors'. Three rounds leave 0.02% at tt. The model thus carries the op-amps' finite gain, the 100 Ohm source and the parked resistors that the ramps see.

Parameters at tt, from `make model-records` (model_records bench at commit adbf69f, int2 extracted, the other blocks as schematic):

| Parameter | int1 | int2 |
|---|---|---|
| A0 | 360 | 530 |
| unity-gain frequency with its loads | 56.8 MHz | 53.8 MHz |
| P2 | 65.2 MHz | 55.3 MHz |
| CX | 1.61 pF | 0.71 pF |
| C | 14.99 pF | 14.99 pF |

| Branch | R1 (kOhm) | R2 (kOhm) |
|---|---|---|
| Rin | 7.061 | 15.93 |
| R3 | 14.13 | 31.92 |
| RQ | 9.987 | 22.55 |
| R2 | 14.29 | 32.13 |

The dead time takes 0.354 ns from p1 and 0.453 ns from p2 at tt.

## Model against transistors

The model bench runs the model and the whole filter as transistors at mid code (code 8, level 27) with the same 0.05 V differential 500 kHz tone through 100 Ohm per side, and reads each gain from the input pins to the outputs over two periods after 3 us. `signoff sim signoff/saltune.toml model --corner tt` at commit dac3839 (int2 extracted, the other blocks as schematic):

| Figure | Value |
|---|---|
| model, gain at 500 kHz | 2.946 dB |
| transistors, gain at 500 kHz | 2.981 dB |
| model_gain (model minus transistors) | -0.035 dB (limit 0.2) |
| biquad of the averaged conductances, ideal op-amps | 3.018 dB |
| model minus that biquad | -0.073 dB |
| transistors minus that biquad | -0.037 dB |
| codes whose model cutoff does not rise with the code | 0 of 16 |
| CPU time of the bench | 308 s |

The switched loop and the op-amps put the filter 0.04 dB below the biquad of its averaged conductances, and the model carries that within 0.035 dB. The ramp-slope biquad that filter_sine prints reads 0.073 dB below the transistors for another reason: each ramp sees its branch through the 100 Ohm source and the parked resistor, which reads every conductance about 1% low. The model's calibration carries that source, so its conductances are the ones that the filter sees.

With the planted fault tests/faults/r3_rq_swapped.patch (int1's R3 and RQ inputs swapped in saltune_core), the same command in a patched copy read 5.384 dB for the transistors and -2.438 dB for model_gain, so the row catches it.

## Records through the model

`make model-records` at commit adbf69f ran the model at each corner's own parameters, temperature and supply (tt 27 C 1.8 V, ss_cold -40 C 1.7 V, ff_hot 85 C 1.9 V). The response comes from a comb of 40 tones (50 kHz to 2 MHz, 5 mV each, read over 20 us after 5 us). No sum or difference of two tones reaches the 5 MHz alternation.

| Corner | Code | Model -3 dB (kHz) | Biquad of averaged conductances (kHz) | Gain at 100 kHz (dB) |
|---|---|---|---|---|
| tt | 0 | 325.5 | 330.0 | 5.973 |
| tt | 8 | 496.3 | 499.8 | 5.998 |
| tt | 15 | 737.7 | 742.3 | 6.007 |
| ss_cold | 0 | 263.4 | 266.8 | 5.925 |
| ss_cold | 8 | 400.4 | 402.6 | 5.988 |
| ss_cold | 15 | 596.2 | 599.4 | 6.006 |
| ff_hot | 0 | 415.1 | 422.1 | 5.980 |
| ff_hot | 8 | 631.9 | 640.4 | 5.987 |
| ff_hot | 15 | 939.6 | 949.6 | 5.989 |

These corners hold their own temperature, so they are not the 27 C code range of the range rows. The model's cutoff sits 0.5 to 1.3% below the averaged biquad, most at ff_hot, where the op-amps have the least gain (A0 of 211 and 324).

![Frequency response](frequency_response.png)

The points are the transistors at tt from filter_sine at fixed codes (`make model-records`, same commit, both tones at once from the input pins):

| Code | Transistors at 100 kHz | Model | Transistors at 500 kHz | Model |
|---|---|---|---|---|
| 0 | 5.958 dB | 5.973 dB | -2.090 dB | -2.046 dB |
| 8 | 5.995 dB | 5.998 dB | 2.980 dB | 2.943 dB |
| 15 | 6.004 dB | 6.007 dB | 5.193 dB | 5.215 dB |

The model stays within 0.05 dB of the transistors at all three codes.

At tt and mid code, with the HD3 tone (125 kHz, 0.4 Vpp differential), the model's sidebands beside the transistors'. The transistors' come from the hd3 bench's own record (`signoff sim signoff/saltune.toml hd3 --corner tt`, int2 extracted), read by `python -m saltune.post hd3` at commit 2a81b8d, which prints them in every hd3 run.

| Sideband | Model | Transistors |
|---|---|---|
| 10 MHz - 125 kHz | -49.9 dBc | -49.8 dBc |
| 10 MHz + 125 kHz | -49.9 dBc | -49.9 dBc |
| 5 MHz - 125 kHz (alternation) | -69.8 dBc | -69.8 dBc |
| 5 MHz + 125 kHz (alternation) | -69.8 dBc | -69.9 dBc |

A code change while running, with 0.1 V DC at the input: the passband gain does not depend on the code, so the output should hold its level. From code 0 to 15 the output moved by 0.22 mV at most, and from 15 to 0 by 0.17 mV, so the averaged output never left a 1 mV band.

Every odd half slot ends at a falling edge of the 160 MHz clock, so the clock's duty cycle moves the conductance of the switching codes. At tt:

| Clock high | Code 1 (kHz) | Code 8 (kHz) |
|---|---|---|
| 45% | 340.4 | 495.0 |
| 50% | 341.1 | 495.7 |
| 55% | 341.7 | 496.5 |

The cutoff moves by +-0.2% over 45 to 55%, far inside the trim's budget. These cutoffs are read from the model's gain at 500 kHz through a lowpass with the averaged conductances' DC gain and Q.

## What the model leaves out

The model is differential and linear. It has no common mode, no noise, no slew or distortion (HD3 is the transistors' alone), no offset and no mismatch. Each op-amp is two poles fitted at DC and at unity gain, and the parked ends' charge and the gates' charge injection are not in it.
