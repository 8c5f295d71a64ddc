# Layout of int2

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
