# Summing nodes with unequal capacitance

## What was seen
`signoff run signoff/int2.toml -j 2` at commit 5279916 gave 59.8 fF from sm to vss and 45.9 fF from sp in the extracted layout, although both nets carried the same met4 area in the capacitor array.

## Cause
The row buses alternated sm, sp, sm, sp, sm from the bottom, so sm had three buses the length of the array and sp two. The outer two were drawn half as wide to equalize the metal, but a met4 line there couples mostly through its fringe. A scratch extraction of the array alone with Magic (capacitance only, at commit 1f4808e, not kept) gave about 13 fF to the substrate for each bus, of 1 um or of 2 um width alike. That one extra bus made up the difference.

## Fix
The middle gap now holds a 1 um bus of each net (sm below, sp above), so each net has three buses, mirrored about the array's middle. Each unit's strap goes to the nearest bus of its own net. `signoff run signoff/int2.toml -j 2` at commit 4db7ca8 then gave 53.4 fF from sm to vss and 53.7 fF from sp in the extracted layout.
