# Area

Only int2 is drawn, so the area of every other block is an estimate. saltune/area.py (`make area`) sums the device sizes of each block's SPICE subcircuit and everything below it, evaluating the size parameters as the subcircuit does:

- MOS: W x L times 4, an overhead for the source and drain diffusion, contacts and spacing to the next device.
- res_high_po: W x L of the body, heads not counted.
- cap_mim_m3_1: W x L of the plate.
- Wire capacitors take no area, and kit standard cells take their Liberty area (tt Liberty of sky130_fd_sc_hd).

The device sum leaves out guard rings, supply rings, routing channels and the spacing between devices of different kinds. We take one layout factor for all of them from int2, the drawn block: its bounding box in build/gds/int2.gds (read with gdstk) over its device sum. Every other analog block's device sum is scaled by the same factor. int2 therefore calibrates the factor, and its own scaled estimate equals its drawn area by construction. The synthesised generator is taken at its cell area from Yosys (`stat -liberty` in build/logic/synth.log), with no placement utilisation, since the generator has not been placed and routed yet.

## Blocks

Areas in um2 from `make area` (`python -m saltune.area`) at commit 5e02b16, from the schematics in circuits/, int2's GDS of `make layout` and the synthesis of `make logic`. The MOS column includes the overhead of 4.

| Block | MOS | Resistors | MIM | Kit cells | Device sum | Scaled by 3.054 | Drawn | In the total |
|---|---|---|---|---|---|---|---|---|
| int1 | 4347 | 5314 | 16569 | | 26230 | 80094 | | 80094 |
| int2 | 3669 | 2707 | 16569 | | 22944 | 70060 | 70060 (310 x 226 um) | 70060 |
| nonoverlap | 185 | | | | 185 | 564 | | 564 |
| bias | 20 | 122 | 999 | | 1141 | 3484 | | 3484 |
| vcm_ref | | 526 | 2506 | | 3032 | 9259 | | 9259 |
| sky130_fd_sc_hd__buf_4 | | | | 8 | 8 | | | 8 |
| duty_gen (85 cells) | | | | 791 | 791 | | | 791 |
| macro | | | | | | | | 164259 |

## int2 against its estimate

int2 is drawn at 310 x 226 um (70060 um2) against a device sum of 22944 um2, so the layout factor is 3.054. The factor is large because int2 carries two 3 um supply rings with their taps round the whole cell, a 10 um channel beside the capacitor array, and a guard round every resistor row and the capacitor array (Layout of int2, Floorplan). Its parts alone pack more densely. The capacitor array, 156.3 x 150.5 um with its guard, is 1.42 times its 16 MIM units of 30.46 um, and the amplifier cell, 120 x 105.85 um, is 2.24 times the device sum of the op-amp and CMFB (5674 um2, the sum of device_areas of ota and cmfb in saltune/area.py). The factor thus holds for blocks laid out like int2, each with its own rings. A small block that shares its rings with others would come out smaller than its scaled figure.

## Macro

The macro's estimate is 164259 um2 (about 0.16 mm2): int1 estimated, int2 drawn, nonoverlap, bias and vcm_ref estimated, buf_4 and the generator at their cell area. It holds no top-level routing between the blocks, no pin ring and no placement utilisation of the generator. The two integrators take 91% of it, and their integrating capacitors (14.9 pF per side in each) alone take 29692 um2 of plate.
