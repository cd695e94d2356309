# Stray boundary in the buffer GDS

## What was seen
The first GDS of the output buffer held a boundary shape (GDS layer 235/4) of 24.8 x 9.2 um on the top cell, reaching far outside the drawn block. Magic's saved cell showed it as the property FIXED_BBOX.

## Cause
The layout script measures each generated device by loading its cell and then loading the block again. After these loads, gencell left a FIXED_BBOX on the block itself, spanning the block and the spot where the devices were first generated, and Magic writes that property out as a boundary.

## Fix
The script clears FIXED_BBOX on the block before the GDS is written. The written cell is now 14.9 x 11.4 um, and LVS gives 169.53 um2.
