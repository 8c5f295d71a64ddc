# MIM units too close to the bottom-plate buses

## What was seen
The first capacitor array of int2 failed Magic's DRC with 632 errors of capm.11 (MiM cap spacing to unrelated metal3 below 1.34 um), along every unit side that faced a bus of the other output.

## Cause
The gaps between units were 4 um, with the 2 um met3 bus 1 um from each plate. The kit's unit insets its capm only 0.2 um inside the met3 plate, so the capm stood 1.2 um from a met3 bus that was not its own bottom plate.

## Fix
The gaps are 4.5 um with the bus in the middle, which puts every capm 1.45 um from an unrelated bus. The array grew by 2 um each way, to 156 x 150 um with its guard.
