# Benches

Every bench that needs no search is a plain ngspice deck in this folder. signoff runs them through the [[bench]] entries of signoff/saltune.toml (and benches/records.toml, benches/crossings.toml), drops their kit and cell lines, and puts its own corner, models and cells in their place. A `post` script then reads what the deck wrote in the run's folder and prints the figures that need Python. The searches (code_range, cutoff, filter_sine, noise at the trimmed code, sw2r_ratio, level_cutoffs, ramp_load, int1_edges), alias, which trims first, and the loop benches stay command benches in saltune/benches.py.

## Decks

| deck | what it runs | figures | post |
|---|---|---|---|
| filter_step.sp | 0.2 V differential step at 0.6 us, 3.6 us at code 8 | gain_db, offset_mv, bp_offset_mv, cm_offset_mv, bp_cm_offset_mv, stup_int1_max_v, stup_int2_max_v | `python -m saltune.post filter_step` |
| hd3.sp | 0.2 V differential sine at 125 kHz, one period read after 5 us | hd3_dbc, input_hd3_dbc, out_amplitude_v | `python -m saltune.post hd3` |
| startup.sp | supply, bias and inputs ramped from 0.1 to 1.1 us, reset released at 1.2 us, 8 us | settle_us | `python -m saltune.post startup` |
| restart.sp | inputs held at 0 V from 0.5 to 2.5 us, 8.5 us | recover_us, the offsets, stup_int1_max_v, stup_int2_max_v, stup_int1_hold_max_v, stup_int2_hold_max_v | `python -m saltune.post restart` |
| power.sp | 1 us at code 8 with the generator as the kit's cells (build/logic/duty_gen_cells.spice) | power_mw, analog_mw, logic_mw, p1_width_ns | none |
| sw2r.sp | operating point of each branch's gate pair at vcm -+50 mV against its R1 | ron_rin_ohm, ron_r3_ohm, ron_rq_ohm, their _pct_r1, ron_pct_r1 | none |
| noise.sp | .noise with the phases held static | read by the noise command bench | |

The whole-filter decks write filter.txt (input and output differences, the common modes against vcm, int1's difference and both start-up lines) and times.txt (the deck's own times, which the post script reads so that no time is written twice). A whole-filter transient costs about 20 CPU s per simulated microsecond. sw2r.sp carries the gate widths and unit lengths of XRIN, XR3 and XRQ of circuits/int1.spice; tests/test_bench_decks.py fails when the two disagree.

The decks under blocks/ are the block benches of the design phase, run by hand only.

## Command benches with whole-filter runs

| bench | what it runs | figures |
|---|---|---|
| alias | the trim at 27 C and 1.8 V, then two 23 us runs at the trimmed code, one with blockers at 9.95, 20.15, 29.75, 40.35 and 5.45 MHz and one with in-band tones at their folds (50, 150, 250, 350 and 450 kHz), each tone 50 mV differential peak, read over 20 us after 3 us (doc/alias.md) | code, fold_LABEL_khz, gain_LABEL_db, fold_LABEL_db, products_db, worst_db |

## Include files

| file | contents |
|---|---|
| include/core.inc | the kit's standard cells, every block of circuits/ and the levels above them (sw2r, int1, int2, saltune_core) |
| include/supplies.inc | VDD at {vdd}, the 10 uA bias current into ibias and its 1 MOhm shunt |
| include/generator_inputs.inc | reset released at {reset_release}, the code pins from {code} |
| include/generator.inc | the digital 160 MHz oscillator, and the input and output bridges with 1 ps delays around the generator's d_cosim instance; the deck gives the d_cosim model, since it names a file under $ROOT |
| include/clock.inc | the 160 MHz clock through 50 Ohm with 0.2 ns edges, for the generator as kit cells |
| include/filter.inc | the core as XDUT, the 100 Ohm source resistors from inp_s and inn_s, and the 2 pF loads |
| include/nodesets.inc | loop nodes at mid supply and the phases as reset holds them |

## Clocks

Where the generator runs as its RTL through d_cosim, the 160 MHz clock comes from an XSPICE digital oscillator (d_osc) that feeds d_cosim directly, and only reset and the code pins pass through the input bridge. This holds for filter_step, hd3, startup and restart, for every deck that the command benches write through fixture.generator (ramp evaluations at a code, the trims, the whole-filter runs of filter_sine, alias and the model bench), and for blocks/duty_cosim.sp. An analog clock would reach only the bridge's ideal threshold there, while its two 0.2 ns ramps a cycle put 64 breakpoints into every switching period. d_cosim cannot take a time step back, so the generator's outputs are delayed by 1.5 ns, longer than the 1 ns longest step of every deck: an output that landed behind the analog solution would truncate the step, and a retry that fell further back left Icarus ahead of ngspice, which the shim reports as an error (doc/failures/cosim-time-reversal.md). The oscillator runs 1.499 ns early in exchange, so every duty edge falls exactly where the analog clock with its 1 ps bridge put it.

The analog clock through 50 Ohm with 0.2 ns edges (include/clock.inc) stays where the generator is the kit's cells (power.sp, power_blocks.sp), since their transistors take its real edges.

## Profile

`make profile` runs every simulated bench of CI once at tt, 27 C and 1.8 V, side by side on 8 cores, with int2 extracted and the other blocks as schematic, and tabulates the ngspice runs of each (saltune/profile.py). Every deck ends with `rusage all` for it, and the command benches add the line to every deck that they write. CPU is a command bench's own cpu_s (its Python, trim and every ngspice run) and, for a deck, the sum of ngspice's netlist and analysis times, which ngspice takes from getrusage. Time points are the accepted points of the transient runs over their simulated time in 100 ns switching periods, and the matrix load share is ngspice's matrix load time over its analysis time.

"Before" is `make profile` on 0c4f658, which is 3efeaf2 with only the `rusage all` lines added. Its table was written by `python -m saltune.profile` by hand, because make stopped at the missed alias row. "After" is the same run on 7962b91, with the digital clock and the short ramp schedule.

| bench | ngspice runs | CPU s before | CPU s after | points per 100 ns before | after | matrix load before | after |
|---|---|---|---|---|---|---|---|
| alias | 6 | 1089 | 414 | 670 | 268 | 67% | 66% |
| code_range | 16 | 892 | 300 | 672 | 268 | 67% | 64% |
| cutoff | 5 | 286 | 104 | 697 | 293 | 66% | 62% |
| model | 7 | 330 | 260 | 540 | 340 | 67% | 64% |
| noise | 6 | 275 | 131 | 897 | 603 | 67% | 62% |
| filter_sine | 5 | 450 | 184 | 678 | 274 | 67% | 63% |
| hd3 | 1 | 253 | 135 | 666 | 264 | 67% | 62% |
| startup | 1 | 165 | 70 | 640 | 239 | 68% | 62% |
| restart | 1 | 161 | 105 | 690 | 286 | 66% | 62% |
| filter_step | 1 | 73 | 38 | 668 | 266 | 67% | 63% |
| power | 1 | 300 | 310 | 1236 | 1236 | 67% | 65% |
| loop | 2 | 32 | 25 | no transient | no transient | 45% | 42% |
| sw2r | 1 | 0 | 1 | no transient | no transient | 23% | 3% |
| int2_loop (signoff/int2.toml) | 2 | 14 | 16 | no transient | no transient | 43% | 45% |

Matrix load is two thirds of every transient, so the cost of a time point follows the device count, and the time points per period set the rest. The analog clock's 64 breakpoints a period made up about 400 of the 670 points. power keeps the analog clock, because the generator there is kit cells, and its 0.1 ns step gives it its own 1236 points. noise's share of points comes from its phase-width deck at a 20 ps step, and model's from the model's pulse-duty ramps, which never had the generator. The loop benches and sw2r run only .ac and .op analyses, so they moved by noise alone.

The trims and the code range gain about a third more from the short ramp schedule, 16 periods in place of 23 (section Ramp windows).

## Ramp windows

Each ramp evaluation steps every branch by +0.1 V and then -0.1 V and fits each half window's slope on a running average over the level's repeat, which is two periods for an odd level (n and n+1 half slots in turn). The running average of a linear ramp is linear, so its slope is exact over any span once the average covers a whole repeat, and the span need not grow with the repeat. tests/test_rampslope.py checks that on synthetic ramps: today's schedule and the short one read alternating levels within 0.02%, and a pattern that repeats every four periods, averaged over four, still fits in today's five-period half windows with a half-period skip. A fit without the average over the repeat reads an odd level 0.3% off.

The model's ramps and the records keep the full schedule (3 periods of settling, 5-period half windows, the first period of each skipped, 23 periods). The benches that read only the cutoff (every trim, code_range and cutoff) take the short one (2 periods of settling, 3.5-period half windows, the first period skipped, 16 periods). benches/records.toml's ramp_windows runs both at an odd level (code 8, level 27), an even level (code 10, level 36) and both ends of the duty. `signoff sim benches/records.toml ramp_windows --corner tt,ss_cold,ff_hot` on 0816dd7 (int2 as schematic, 27 C and 1.8 V at each corner's models; 90, 90 and 73 CPU s) gave:

| corner | point | full schedule, kHz | short schedule, kHz | cutoff change, % | R3 rate, % | RQ rate, % | R2 rate, % |
|---|---|---|---|---|---|---|---|
| tt | code8 | 497.04 | 497.06 | +0.0048 | +0.026 | +0.024 | +0.002 |
| tt | code10 | 553.92 | 553.91 | -0.0025 | -0.001 | +0.000 | -0.001 |
| tt | level0 | 327.12 | 327.12 | -0.0001 | +0.003 | +0.003 | -0.000 |
| tt | level64 | 731.53 | 731.53 | -0.0000 | +0.015 | +0.016 | +0.000 |
| ss_cold | code8 | 402.31 | 402.34 | +0.0055 | +0.013 | +0.010 | +0.003 |
| ss_cold | code10 | 448.39 | 448.40 | +0.0030 | -0.003 | -0.004 | +0.002 |
| ss_cold | level0 | 264.81 | 264.81 | -0.0001 | +0.001 | +0.001 | -0.000 |
| ss_cold | level64 | 592.40 | 592.40 | -0.0001 | +0.007 | +0.007 | +0.000 |
| ff_hot | code8 | 633.52 | 633.62 | +0.0157 | +0.077 | +0.066 | +0.004 |
| ff_hot | code10 | 705.93 | 705.88 | -0.0073 | +0.018 | +0.025 | -0.002 |
| ff_hot | level0 | 417.24 | 417.24 | -0.0001 | +0.014 | +0.015 | +0.000 |
| ff_hot | level64 | 931.87 | 931.89 | +0.0016 | +0.073 | +0.074 | +0.001 |

int1's ramps bend slightly with the op-amp's finite gain, since the other branches load the summing node, so R3's and RQ's rates read higher the earlier the fit sits after the step (refitting one ramp record of code 8 at tt with the fit half a period earlier read both 0.2% higher). They move together, so the cutoff stays put: the short schedule moves no cutoff of the table by more than 0.016%, against the 0.1% that the cutoff rows may move.

## Running a deck by hand

The kit is found only through `$PDK_ROOT` and the project through `$ROOT`. ngspice expands both in `.lib` and `.include` lines and stops when one is not set ("Cannot read environmental variable"). It expands neither in the d_cosim model's `sim_args`, and lowers its case, so the decks with the generator are run from a copy in which `$ROOT` is written out, as signoff does:

```
export PDK_ROOT=/path/to/pdks ROOT=$PWD        # from the project's root, after make logic
mkdir -p build/hand/hd3 && cd build/hand/hd3
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > .spiceinit
sed "s|\$ROOT|$ROOT|g" $ROOT/benches/hd3.sp > hd3.sp
ngspice -b hd3.sp
$ROOT/.venv/bin/python -m saltune.post hd3 .
```

The deck runs at tt, 27 C and 1.8 V; change the `.lib` section or `.param vdd` for another corner. The start-up file above holds the lines of signoff's own that bear on the result. ngbehavior=hsa moves the figures that sit near the numerical floor, so a run without it does not give signoff's numbers (see the comparison below).

## Comparison with the command benches

Each converted bench was run at tt before and after the change with `signoff sim signoff/saltune.toml BENCH --corner tt` (int2 extracted, the other blocks as schematic). The command benches ran ngspice with a start-up file of their own (num_threads and ng_nomodcheck only), while signoff runs every deck with its own, which adds ngbehavior=hsa, norefvalue and numdgt=10.

| figure | command bench | deck |
|---|---|---|
| filter_step.gain_db | 5.9855 | 5.9854 |
| filter_step.cm_offset_mv | 2.0688 | 2.0761 |
| filter_step.bp_cm_offset_mv | 1.9704 | 2.0418 |
| hd3.hd3_dbc | -102.63 | -107.77 |
| hd3.input_hd3_dbc | -113.48 | -113.19 |
| hd3.out_amplitude_v | 0.39084 | 0.39084 |
| startup.settle_us | 0.97108 | 0.97108 |
| restart.recover_us | 0.3829 | 0.3913 |
| power.power_mw | 3.3451 | 3.3450 |
| power.p1_width_ns | 43.357 | 43.357 |
| sw2r.ron_pct_r1 | 0.44989 | 0.44989 |

Identical decks give identical numbers: hd3 run twice gave -107.77 dBc both times. The old filter_step and restart decks, run again by hand under signoff's start-up file, gave exactly the new decks' waveforms (gain 5.98541 dB, 2.0761 and 2.0418 mV; recover_us 0.3913), so those differences come from the start-up file and not from the decks. HD3 is different. The old hd3 deck under signoff's start-up file gave -96.6 dBc, so a figure near -100 dBc sits at the numerical floor of a 1 ns transient with ngspice's default tolerances and moves by several dB with any change in how the run is set up. It stays 47 dB inside the stretch row's -60 dBc.

benches/records.toml's filter_step with two mismatch samples (`signoff sim benches/records.toml filter_step --corner tt --samples 2 -j 2`) gave 5.9928 and 5.9932 dB, and benches/crossings.toml's sw2r gave 0.666% at ss_passives_low and 0.575% at ff_hot_lowv, as in the last crossings record.

## Loop benches

loop and int2_loop stay command benches in saltune/loopbench.py. The probes of the loop-gain injection must sit between each op-amp's outputs and the nets they drive. int2 has its op-amp's outputs as ports (aop, aon), but int1's op-amp drives int1's outputs directly, so a plain deck could only probe int1 through a private copy of circuits/int1.spice with the probe inside, which could drift from the real one. loopbench.py makes that copy from the file itself on every run. The loop bench also reads int2's inner nets for headroom, and an extraction whose LVS fails (as under the planted Miller fault) carries none of the schematic's names, so a deck that prints them would void the run instead of leaving them out. int2_loop probes only int2's ports and could become a deck with a post script for the Middlebrook margins once its headroom print is dropped or made optional.
