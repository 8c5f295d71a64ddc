# Two versions of one kit device drawn on top of each other

## What was seen
After the gate contacts of XM3B and XM4B (cell amp_loadcm) moved from the bottom to the top of the fingers, both DRC decks reported licon.5, li.3, poly.1b and met1.2 errors inside the device, and LVS found one PMOS too many. The same device drawn alone under a new name was clean.

## Cause
devices.draw saves each device as NAME.mag under build/gds/devices. Magic's `load NAME` opened the saved view of the old parameters, and the generator painted the new device over it, so the GDS held both.

## Fix
The device's cached files were removed and the device redrawn. devices.draw now deletes NAME.mag and NAME.gds before Magic loads the name, so a change of parameters always starts from an empty cell.
