# Phase risers beside the end of the bundle

## What was seen
The first LVS of int2 without its amplifier reported that port p2 lacked three nfet_01v8_lvt gates and port p2b three pfet_01v8_lvt gates, with two unnamed layout nets holding exactly those gates.

## Cause
The met4 risers that take p2 and p2b up to the cell's top edge stood 1 to 3 um past the end of their met3 lines, so their via3 landed on nothing. p1 and p1b landed, so the fault showed only on the second phase. The gates of XG2P, XG2N and XK1 were joined to each other by the line but not to the port.

## Fix
The bundle runs 5 um past the last gate column and each riser sits on its own line inside that length. LVS then matched.
