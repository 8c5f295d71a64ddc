# sm and sp shorted in the middle gap

## What was seen
The first extraction of the capacitor array with two buses in the middle gap found sm and sp as one net.

## Cause
Each top-plate strap took the first bus of its own net in the gap below or above its row. In row 2 that was the sm bus at the bottom of the middle gap, and the strap crossed the sp bus above it.

## Fix
A strap may only end on the bus nearest its row in that gap. Rows 1 and 2 then reach the middle gap's sm and sp buses without crossing, and the nets separated.
