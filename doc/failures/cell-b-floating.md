# Cell B nodes float between the two cells' edges

## What was seen
In the first whole-core run, obb rose to 4.64 to 4.70 V at VDDH 4.5 V (ss corner, 125 C) right after each rising input, and ob did the same after each falling one.

## Cause
Cell A's edge opens the switch above cell B's high node about t_d before b arrives, so that node floats for t_d and takes the same switch kick as cell A's floating node.

## Fix
Cell B got the same dummies as cell A, driven by inverters of oa and oab. The excursion dropped from 0.14 to 0.2 V to 0.08 to 0.15 V. It is still part of the open device_voltage row.
