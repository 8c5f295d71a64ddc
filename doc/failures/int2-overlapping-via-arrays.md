# Overlapping via arrays on the vdd ring

## What was seen
KLayout's DRC reported 63 via.1a and 126 via.2 errors on the right side of the vdd ring, where the vdd rail joins it.

## Cause
The rail's met3 jump over the vss ring landed on the vdd ring with a via stack from met1, whose via1 array was drawn over the ring's own via1 array. The cuts of the two arrays overlapped and stood closer than 0.17 um.

## Fix
The stacks at both ends of the met3 jump start on met2, since the rail and the ring already carry their own via1 arrays. DRC was then clean in both decks.
