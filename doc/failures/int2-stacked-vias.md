# Via stacks dropped onto existing cuts

## What was seen
KLayout reported via.1a_b and via.2 on the top and bottom vss rails of int2, and via2.1a (non-rectangular via2) at the amplifier's bottom pins.

## Cause
The stacks that tie the phase shields and the capacitor guard to the rails started on met1, so their via1 cuts overlapped the rail's own via1 array off its grid. At the amplifier's outputs the top cell put a via2 on the pin, where the amplifier already has its own via2 up to met3.

## Fix
Stacks onto a rail start on the rail's top metal (met2). The lines to the amplifier's bottom pins rise on met3 to 0.9 um below the amplifier and enter the pins on met2.
