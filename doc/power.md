# Power by block

The filter draws its supply through six blocks: the two integrators, the vcm reference, the phase path (buf_4 and nonoverlap), the duty generator, and the 10 uA that enters at the ibias pin. The bias block's own vdd port is connected to no device (circuits/bias.spice), so its current is the ibias pin current.

benches/power_blocks.sp builds the core from its blocks as saltune_core does, with the same wire loads, and puts a 0 V source in the supply of each block. The generator is the synthesised netlist as kit-cell transistors (build/logic/duty_gen_cells.spice), as in the power bench of signoff/saltune.toml. Like that bench, the deck runs at code 8 with the 160 MHz clock running from 20 ns, the inputs held at vcm through 100 Ohm and 2 pF on each output, and averages every current over four whole 100 ns periods from 0.6 to 1.0 us. The 10 uA source and its 1 MOhm shunt hang from a supply source of their own.

## Results at tt

`make power-blocks` (`signoff sim benches/sheet.toml power_blocks --corner tt`) at commit 5e02b16, with int2 extracted (Magic, capacitance only) and every other block as its schematic. The operating point converged without the transient fallback.

| Block | Supply current (uA) | Power (mW) | Share |
|---|---|---|---|
| int1 (op-amp and CMFB) | 879.6 | 1.5834 | 47.3% |
| int2 (op-amp and CMFB) | 879.6 | 1.5833 | 47.3% |
| nonoverlap | 44.7 | 0.0804 | 2.4% |
| duty generator, kit-cell transistors | 37.5 | 0.0675 | 2.0% |
| ibias pin (10 uA and the 1 MOhm shunt) | 11.1 | 0.0201 | 0.6% |
| vcm_ref | 5.0 | 0.0090 | 0.3% |
| buf_4 | 0.8 | 0.0014 | 0.04% |
| bias (vdd port) | 0 | 0 | |
| total | 1858.4 | 3.3450 | |

The total supply current of the deck gives 3.3450 mW, the sum of the blocks. The power bench of signoff/saltune.toml read 3.3451 mW at tt (3.2775 analog and 0.0675 for the generator) in a whole run of that configuration on a clean clone of commit 162e773, so the two agree within 0.01%. p1 was 43.36 ns wide in both.

The integrators take 95% of the power. The phase path and the generator together take 4.5%, the part of the power that switches with the clock.

## Not split

Each integrator has one vdd port, which feeds its op-amp and its CMFB alike (circuits/int1.spice, and int2's drawn cell), so their currents are given together. Splitting them would need a change to the integrator's subcircuit and, for int2, to its layout.
