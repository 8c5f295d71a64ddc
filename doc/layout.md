# Layout of int2

int2 is one gdstk cell, 310 x 226 um, drawn by layout/int2.py with its parts in layout/amplifier.py and layout/passives.py. `make layout` writes build/gds/int2.gds. Every device comes from Magic's own sky130 generators through layout/devices.py, which keeps the generated views under build/gds/devices. The plot in doc/int2_layout.png is made from the same GDS by `make layout-plot`. Places, sizes and distances below were read from the GDS and the generator's cells that `make layout` wrote at commit 849ced6.

## Floorplan

| Part | Cell | Place in int2 (um) | Size (um) |
|---|---|---|---|
| capacitor array | int2_capacitors | lower left, guard's corner at (8, 18) | 156.3 x 150.5 with its guard |
| amplifier (op-amp and CMFB) | int2_amplifier | lower right, corner at (182, 20) | 120 x 105.85 |
| branch resistors | int2_resistors | top left, centred at (63, 193.5) | 97.6 x 35.7 |
| branch gates | int2_gates | top, between the resistors and the right side, x = 136.5 to 201.5, y = 173 to 217 | six columns at a 9.5 um pitch |

Two rings of met1 and met2, each 3 um wide, run round the whole cell. The vdd ring lies along the edge over an n-well with an n-tap strip, and the vss ring lies 1 um inside it over a substrate tie strip, so the cell's contents start 8 um from the edge. The met3 guard of the capacitor array, the guard ring of the resistor row, the amplifier's bottom stripe and the shields of the phase bundle are tied to the vss ring. vdd reaches the amplifier through a rail of met1 and met2 on its top stripe (y = 125.85 to 128.85), which crosses the vss ring on met3 to the vdd ring at the right side. The tap ring of the gates' deep n-well comes down to this rail on met2. Every n-well of the amplifier is tied to vdd inside the amplifier (see Amplifier), the deep n-well's n-well ring goes to vdd through the rail, and only the PMOS n-well of the gates is tied to vcm. Every signal crosses the rings on met3 or met4.

The top-plate spines of sm and sp run up the capacitor array's right side. Beyond them a 10 um channel (x = 172 to 182) holds the vcm and vbn verticals on met3 and the met2 legs from the spines to the amplifier's inputs. The bottom-plate collectors run right on met2 under the array. Each output is a met3 line from the bottom edge up into its amplifier pin, and picks up its collector on the way. aop and aon come down from the amplifier's pins to the bottom edge in the same way.

The summing nodes are kept short. sm and sp leave the gates' risers on met4 along the gates' lower edge (y = 173 to 175), 17 and 20 um to the spines, and reach the amplifier's inputs over 12 to 17 um of met2. The phase lines enter at the top edge on met4 and run on met3 across the six gate columns as a bundle between two vss shields, which are tied to the top of the vss ring. The bundle never crosses a summing node. In each gate column the met4 drops from the bundle to the two gates and the met4 riser of the summing node run side by side, so a 0.8 um met4 shield at vss runs down the column's centre line between them, tied to both shields of the bundle. The phase lines meet a summing node elsewhere only where a drop crosses the PMOS b-bar (met2) at a right angle. The resistor ends run on met3 from the row's top tracks down to the gates' e-lines in a staircase, so that no end crosses another.

## Matching

| Group | As drawn |
|---|---|
| integrating capacitors | The 16 units of XCP (A) and XCN (B), each 30.46 x 30.46 um, in one 4 x 4 array on the pitch of a 30.6 um unit with rows ABBA, BAAB, BAAB, ABBA from the bottom. Both centroids lie at the array's centre. There are no dummy units. A met3 guard at vss surrounds the array, and each capacitor meets it on eight unit sides (A at the four corners, B along the edges). Bottom plates go to met3 column buses (outp and outn in turn), and the outer column buses serve one column and are 1 um wide against 2 um inside. Top plates go to met4 row buses, which are sm, sp, sm and sp, sp, sm, sp from the bottom, with two 1 um buses in the middle gap. Each summing node thus has three buses, mirrored about the array's middle, and each unit's strap goes to the nearest bus of its own net. |
| branch resistors | 29 bars of res_high_po, 2.85 x 30 um, from one generator array in one guard ring, all in the same orientation with their heads in line. The 26 units sit at positions -14 to 14 with a dummy at each end and one in the centre, shorted to the ring. R1P is at +-5 and +-13, R1N at +-7 and +-12, and R2P and R2N (nine each) are mirror images, so all four centroids lie exactly on the centre bar. |
| input pair | Four fingers a side as A A B B B B A A, in common centroid, with a tail-shorted dummy at each end (see Amplifier). |
| error pair | Two fingers a side as A B B A between dummies. |
| sense resistors | Six equal segments a side, interleaved as A B B A A B B A A B B A in one ring. |
| gates | The six transmission gates in columns XG2P, XG1P, XK1, XK2, XG1N, XG2N, with the right three mirrored about the centre. The six NMOS sit in one deep n-well, whose n-well ring and n-tap ring go to vdd. Each NMOS has the generator's p+ guard ring tied to vcm, 0.34 um from the sides of its diffusion and 0.70 um from its ends. The PMOS sit in an n-well of their own, 4.9 um above the deep n-well, tapped to vcm by their guard rings, apart from the amplifier's vdd n-wells. |

## MIM top plates

Magic's sky130 extraction counts met4 over a MIM's capm as met4-to-met3 overlap in parallel with the capacitor, although the capm shields most of it. The project's tool notes (section SKY130) record a lone 30 x 30 um unit from the generator that extracted 79 fF of it (4.3% of the unit) with met4 over the whole plate, and 9 fF with a 2 um strap. That test was not rerun here. To avoid this false load, every top plate is contacted by a narrow strap with via3 only under it. Each integrating unit has a 1 um met4 strap across its plate, extended to its row bus, and the Miller capacitors have a 2 um strap (see Amplifier).

The generator clamps a MIM side to 30 um in its parameter check. The integrating unit is drawn by calling the generator's draw procedure directly, which skips that check, so it keeps its 30.46 um and LVS compares it at W = L = 30.46. The unit was 30.6 um until commit 311584b, which shrank it to centre the code range between range_low and range_high with int2 extracted. The array keeps the places of the 30.6 um unit, so the plates are 0.14 um further apart and each plate's met3 link to its bus reaches 0.5 um into the plate.

## Ports

Every port is labelled on its metal in the top cell, at the cell's edge.

| Port | Layer | Edge | Position (um) |
|---|---|---|---|
| ap | met3 | left | y = 194.7 to 195.3 |
| an | met3 | left | y = 191.7 to 192.3 |
| p1 | met4 | top | x = 196.9 to 197.7 |
| p1b | met4 | top | x = 198.1 to 198.9 |
| p2 | met4 | top | x = 199.3 to 200.1 |
| p2b | met4 | top | x = 200.5 to 201.3 |
| vcm | met3 | bottom | x = 175.0 to 175.8 |
| vbn | met3 | bottom | x = 178.0 to 178.8 |
| outp | met3 | bottom | x = 197.6 to 198.4 |
| aop | met3 | bottom | x = 217.6 to 218.4 |
| aon | met3 | bottom | x = 265.6 to 266.4 |
| outn | met3 | bottom | x = 285.6 to 286.4 |
| vdd | met1 and met2 | all four | the outer 3 um ring, labelled at the right edge at y = 127.35 |
| vss | met3 | bottom | a 3 um tab from the inner ring, x = 20 to 23 |

## Amplifier

The op-amp and its CMFB are one cell, int2_amplifier (layout/amplifier.py), 120 x 105.85 um. Every device comes from Magic's own sky130 generator. The op-amp is symmetric about the vertical centre line, and the script places the rows from the vss rail at the bottom to the vdd rail at the top:

| Row | Devices | Placement |
|---|---|---|
| bottom | XET, XM9, XM0, XM10, XET; XCS1, XCS2 | one NMOS of 76 fingers (2 + 28 + 16 + 28 + 2), vbn on every gate, sources down to the rail; the sense capacitors at the two ends |
| middle | XM1, XM2; XMS1, XMS2; XE1, XE2; XSU2, XSA1, XSA4, XSA5; XM8 | input pair as A A B B B B A A with a tail-shorted dummy at each end; error pair as dummy, A B B A, dummy; the start-up and CMFB transistors on the left, XM8 on the right |
| capacitors | XCCP, XRZP, XRS1 and XRS2, XRZN, XCCN | Miller capacitors and nulling resistors mirrored about the sense resistors; 12 sense segments in one ring as A B B A A B B A A B B A |
| second stage | XM5, XM3B and XM4B, XM6 | XM5 above XCCP and XM6 above XCCN, the cmc loads as A B B A between them |
| loads | XSU1, XSA3 and XSA2; XM3A, XD1, XD2, XM4A; XM7 | first-stage loads as one PMOS of 14 fingers, XM3A and XM4A at its two ends |

The vss rail is the only net that taps the substrate. Every NMOS and resistor ring reaches it on met1, and every n-well is tied to vdd, through the rail for the load row and through two met3 straps for the second stage. Inside a device the gates are joined on met1 and the drains by met2 tracks across the fingers. Between devices, met2 runs horizontally and met3 vertically. The CMFB nets cross the capacitor row in a column of met3 lines at the left edge.

The sense resistors are six equal segments a side (L = 27.72 um, 6.67 kOhm with the head resistance, 40 kOhm in all), so the schematic lists them segment by segment. Each MIM top plate is reached by a 2 um met4 strap over a row of via3, and the generator's met4 over the whole plate is left out. The input pair has four fingers a side and the error pair two, for the common centroid. With these changes the schematic's loop bench (`signoff sim signoff/saltune.toml loop`, commit 9ba0af2) read pm_opamp 75.96 deg and pm_cmfb 75.54 deg at tt, and 65.27 and 81.70 deg at ss_cold.

Pins sit on met2 at the cell's edges, and vdd and vss are the met1 rails along the top and bottom edges:

| Pin | Edge | Position (um) |
|---|---|---|
| sp, sm | left | y = 35.9 to 36.9 and 34.4 to 35.4 |
| vcm, vbn | left | y = 17.5 to 18.5 and 16.0 to 17.0 |
| outp, aop | bottom | x = 15.4 to 16.6 and 35.4 to 36.6 |
| aon, outn | bottom | x = 83.4 to 84.6 and 103.4 to 104.6 |
| vdd, vss | top, bottom | the whole width, 3 um |

We checked the cell alone with a scratch configuration of kind analog (the cell, circuits/ota.spice and circuits/cmfb.spice), at commit ce3f7f1. `signoff run --only drc,lvs` gave no violation in either the KLayout or the Magic deck, and 45 devices and 10 ports matched, with the four shorted dummies dropped. From `signoff extract` of the same cell, the extracted layout has 16.0 fF on sp and 14.9 fF on sm, most of it the input pair's own gate overlap, and 4.8 fF on each Miller top plate.

## Sign-off results

The whole cell was judged by `signoff run signoff/int2.toml -j 2` at commit 849ced6, and the verdict was SIGNOFF PASS. The figures below come from that run, and every figure but the area is taken from the extracted layout.

| Check | Result |
|---|---|
| drc | no violation in the KLayout deck or in Magic's full rules |
| lvs | 99 devices and 14 ports match |
| pex | 2708 fF of wiring capacitance (capacitance only) |
| area | int2.area_um2 = 70060 |
| pm_int2 | 63.47 deg at ff_hot, the worst of three corners, against at least 55 |
| faults | missing_r1n_via (tests/faults/missing_r1n_via.patch) caught by lvs:int2 |

pm_int2 comes from the int2_loop bench, with int2 extracted and int1 as schematic. Each loop was read in both static phases, and the row takes the worst of the four margins:

| Corner | Differential, p1 / p2 (deg) | Common mode, p1 / p2 (deg) | pm_int2 (deg) |
|---|---|---|---|
| tt | 74.63 / 73.84 | 69.91 / 69.42 | 69.42 |
| ss_cold | 68.28 / 67.98 | 76.90 / 76.71 | 67.98 |
| ff_hot | 69.06 / 67.99 | 64.40 / 63.47 | 63.47 |

The same command gave pm_int2 at tt, ss_cold and ff_hot as follows while the departures were closed:

| Commit | Change | pm_int2 (deg) |
|---|---|---|
| b2efbf5 | before | 69.43 / 67.80 / 63.48 |
| 5279916 | vdd and vss rings | 69.43 / 67.81 / 63.47 |
| 4db7ca8 | three row buses for each summing node | 69.42 / 67.96 / 63.47 |
| 849ced6 | shields between phase drops and risers | 69.42 / 67.98 / 63.47 |

The figures of b2efbf5 are not the 69.22, 68.13 and 63.25 deg that the first drawing gave at commit abe50a9, because the benches changed in between.

The largest extracted capacitances, summed by net pair with `python layout/capacitance.py build/signoff/int2/netlists/int2.spice` from the netlist of the same run, are:

| Nets | fF |
|---|---|
| vdd, vss | 876.2 |
| outp, vss | 181.2 |
| outn, vss | 178.4 |
| vcm, vss | 106.0 |
| vcm, vdd | 96.3 |
| outp, sm | 66.6 |
| outn, sp | 64.1 |
| vbn, vss | 57.1 |
| sp, vss | 56.2 |
| sm, vss | 55.8 |
| aop, vss | 45.9 |
| aon, vss | 45.6 |
| outn, outp | 37.4 |
| sm, sp | 19.2 |

Most of vdd to vss is the junction of the n-well under the vdd ring and the coupling between the two rings, which only decouples the supply. Most of the 180 fF from each output to vss should be the bottom plates' capacitance to the substrate, which is real (the tool notes give 19 fF for a lone 30 x 30 um unit). outp to sm and outn to sp (0.44% of the integrating capacitance) lie in parallel with the integrating capacitors, so the extracted integrator has that much more capacitance than the schematic. sm and sp see 55.8 and 56.2 fF to vss, and 199.5 and 197.2 fF in all. Before the middle gap held a bus of each net, at commit 5279916, they saw 59.8 and 45.9 fF to vss (see doc/failures/int2-summing-node-mismatch.md). The two buses side by side in the middle gap raised sm to sp from 8.4 to 19.2 fF, which loads only the differential mode and is 0.13% of the integrating capacitance. Each resistor end couples 13.6 to 13.8 fF into its summing node. The phase lines couple 4.9 fF in all into each summing node:

| Phase line | into sm (fF) | into sp (fF) |
|---|---|---|
| p1 | 1.36 | 1.88 |
| p1b | 1.12 | 1.50 |
| p2 | 1.31 | 0.79 |
| p2b | 1.11 | 0.73 |

Before the column shields, at commit 4db7ca8, the four lines gave 1.86, 1.16, 1.82 and 1.15 fF into sm and 2.39, 1.54, 1.29 and 0.77 fF into sp, 6.0 fF on each node. The shields took the side-by-side part, and the shields themselves add about 2.4 fF from each summing node to vss.

## Departures from the plan

We read the drawing against the plan's layout of int2 and the design review's findings 12 to 19. Findings 12, 14, 18 and 19 hold in the drawing and in int2's own run, finding 17 is carried by saltune_core's schematic, and finding 16 concerns the logic bench. The drawing departs from the rest as follows:

- The capacitor array has no dummy units. A met3 guard surrounds it instead, which the plan allows.
- The cell is 70060 um^2, 12% over the 250 x 250 um expected, and an area of about 100 x 90 um above the amplifier is left empty.
- The models configuration simulates int2's extraction in every bench from commit 25a3b3f on. The figures of pm_opamp, pm_cmfb and code_range with int2 extracted are in the README's table of results.
