# Planted cell fault no longer caught once cell A was drawn

## What was seen
Once cells A and B had their `layout` keys, every bench simulated the extracted cells, so the planted fault, a patch to cell A's schematic alone, left the swing_25mhz row met. A first patch for both views renamed the port labels of ob and obb in the layout script, and the toggle bench at ss_cold still read 0 missed half periods.

## Cause
A patch to the schematic alone no longer reaches the simulated netlist. Renaming the labels left port 3 on the same metal spine, so the drawn cell was electrically unchanged.

## Fix
The patch exchanges ob and obb in the schematic's port order and swaps the port indices of the two labels in the layout script, with `build = "make layout"`. LVS still matches, and the toggle bench at ss_cold reads 20 missed half periods.
