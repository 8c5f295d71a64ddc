# Duty generator

duty_gen (rtl/duty_gen.sv) turns the 4-bit trim code into the duty signal of the 10 MHz period. A period is 16 cycles of the 160 MHz clock, or 32 half slots of 3.125 ns, and a level n from 0 to 64 keeps duty high for n/2 half slots from the period start. Odd levels alternate n/2 rounded down and rounded up in successive periods, so the mean over two periods is n/64. The code is read only at the period start, and the asynchronous reset holds duty low (level 0, p2). duty is the XOR of one posedge and one negedge register, so each half slot is set by its own clock edge.

| Register | Clock edge | Reset | Holds |
|---|---|---|---|
| slot[3:0] | rising | 15 | clock cycle within the period |
| toggle | rising | 0 | flips every period, picks n/2 or n/2 + 1 for odd levels |
| count[5:0] | rising | 0 | half slots high in this period, from the level at the period start |
| rise_half | rising | 0 | posedge half of duty |
| odd_want | rising | 0 | duty wanted in the second half of the next slot |
| fall_half | falling | 0 | negedge half of duty |

## Benches

All three are command benches of signoff/saltune.toml with no_corners, and print one figure each at tt.

- **duty_bench** runs rtl/duty_gen_tb.sv in Icarus, first on the RTL and then on a fresh Yosys netlist of kit cells (the kit's functional Verilog models with unit delays, edges checked to 1 ns). It steps through every level of duty_core and every code of duty_gen, changing each in the middle of a period. For every period it checks the number of half slots, the alternation of odd levels and the edges. It also checks that the old code is kept to the end of its period, that the mean of duty over two periods is level/64 (which is what the model integrates as its duty input), that the levels rise with the code, and that duty is cleared at once by reset and held low through it. Each failed check is printed by name, and the figure is their count (failures).
- **duty_reset** runs rtl/duty_reset_tb.sv on the same two views. Every register starts unknown with the inputs driven, and the bench checks that all 14 registers and duty are indeed unknown at the start. Reset is then asserted with the clock stopped, run for 16 cycles with the clock running, and released, after which the clock runs for four periods. The list of registers is not written by hand. For the RTL it is taken from Yosys's flattened design (every flip-flop cell and the name of its output net), and for the netlist from every cell with a clock pin. The bench checks each of them and duty from the first check in reset onward, so a register that only a clock edge would clear is caught too. The figure unknown_outputs is the number of signals that were unknown at any check. The gate-level run is there because the RTL's X semantics are optimistic.
- **duty_flow** runs the kit's stock OpenROAD-flow-scripts with logic/config.mk and logic/duty_gen.sdc, in the bench's run folder, with NUM_CORES = 2. logic/sta.tcl then reads the routed database and the flow's extracted SPEF into OpenSTA at both corners and prints the worst setup and hold slack over them, including the recovery and removal checks of the reset. route_violations is the detailed router's DRC count plus the antenna violations of its last check. The bench fails on a missing report, a missing figure, a corner without a slack of clk, or any finding of check_setup (an unclocked register or an unconstrained endpoint).

## Flow

| Setting | Value |
|---|---|
| platform | sky130hd, front end slang, adder mapping off |
| corners | slow: ss, 1.60 V, 100 C; fast: ff, 1.95 V, -40 C (the kit's nearest views outside 1.7 to 1.9 V and -40 to 85 C) |
| clock | 6.25 ns (160 MHz), 50% duty, 0.1 ns uncertainty, 0.2 ns transition |
| derate | 0.95 early, 1.05 late, cell and net delays |
| code, rst_n | 1.25 ns input delay (0 ns min), driven by buf_2 |
| duty | 0.5 ns output delay after both clock edges (0 ns min), 20 fF load |
| margins | SETUP_SLACK_MARGIN 0.3 ns, HOLD_SLACK_MARGIN 0.1 ns |
| floorplan | core utilization 30%, placement density 0.5 |

Half slots use both clock edges, so paths between the posedge and negedge registers have half a period. duty is not captured by any register. It drives buf_4 at the edge of the analog core, and each of its edges must reach the phase generator within the half slot that launched it. The output delays after both edges give every launch, from either edge, half a period. The 0.5 ns left outside is buf_4's delay into its 20 fF line at the slow corner (about 0.3 ns) with some margin. The 20 fF load is buf_4's input (2.4 fF) and about 100 um of wire. The static difference between the rising and falling delays of duty shifts the mean duty, and timing analysis does not judge it.

The routed generator has 126 cells other than fill and taps (14 flip-flops, 88 multi-input gates, 9 inverters, 3 clock buffers and 12 repair buffers), 1112 um^2 of cells in a core of 3363 um^2 (58 x 58 um).

## Results

Every figure below was printed by `signoff sim signoff/saltune.toml BENCH` at commit 12928bc. The netlists are the RTL, the Yosys netlist of kit cells and the routed layout's extraction, as named.

| Row | Limit | Figure | Bench | Netlist |
|---|---|---|---|---|
| logic_bench | at most 0 | 0 (244 checks on the RTL, 45 on the netlist) | duty_bench | RTL and kit-cell netlist |
| logic_reset | at most 0 | 0 (14 registers and duty, both views) | duty_reset | RTL and kit-cell netlist |
| logic_setup | at least 0 ns | 0.461 ns (slow, fall_half to duty) | duty_flow | routed, RCX extraction |
| logic_hold | at least 0 ns | 0.103 ns (fast, removal of rst_n at count[2]) | duty_flow | routed, RCX extraction |
| logic_route | at most 0 | 0 (0 DRC, 0 antenna) | duty_flow | routed |

The flow and its timing took 86 s of wall time and 109 s of CPU time (96.6 s user, 12.6 s system). At the slow corner the setup slack of the asynchronous group is 1.42 ns and the hold slack of clk 0.62 ns. At the fast corner the setup slack of clk is 1.76 ns and the hold slack of clk 0.121 ns.

## Planted fault

tests/faults/odd_want_without_reset.patch moves odd_want out of the reset branch into a register without reset. With the patch applied to a copy of commit 12928bc, `signoff sim signoff/saltune.toml duty_reset` gave logic_reset = 2 (core.odd_want in the RTL and its flip-flop in the netlist), against 0 on the clean design, and duty_bench gave 3 failed checks, all after reset. signoff's own fault run (`signoff run signoff/saltune.toml --only faults -j 2`, on the working tree just before commit 15ef152) reported the same 2 for the planted copy. Its clean baseline simulates the whole specification, so that run was stopped there. tests/test_logic.py applies the patch to a copy and runs the reset bench on it.

## Netlist for the power bench

The power bench simulates build/logic/duty_gen_cells.spice, the Yosys netlist as kit transistors. It is written by Yosys's write_spice through logic/spice.tcl, which declares every kit cell as a blackbox with the ports of its .subckt line, so that write_spice keeps the kit's port order, and joins each cell's VPWR, VPB, VGND and VNB to the ports vdd and vss. The subcircuit is duty_gen_cells with ports clk, rst_n, code.0 to code.3, duty, vdd and vss, in the order that the power bench connects. This replaced the project's own Verilog-to-SPICE converter. Both wrote the same 85 instances with the same connections apart from net names. `signoff sim signoff/saltune.toml power --corner tt` gave 3.3451 mW in total and 0.0675 mW for the generator with either netlist (the old one at commit 3f4708f, the new one at commit 12928bc), from the schematic with int2 extracted.
