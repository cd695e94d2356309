# Cell A's dummy took an below vss

## What was seen
On the toggle bench at ff_hot, extracted, an fell to -0.107 V about 1 ns after each rising input, and the an driver saw 2.06 V from q to an.

## Cause
As oab falls by VDDH, the overlap of cell A's 4.8 um dummy gate on an pulls an down. The 0.42/0.5 um pull-down that holds an low is weak on purpose, so that an falls slowly and cell A's oa is already rising when its pull-down lets go.

## Fix
The pull-down is now 0.84/0.25 um, and an stays within 36 mV of vss. A 1.4/0.5 um device did as well but added its gate to q, and the front end's in-to-a pass at ss_cold went from 1.31 to 1.40 ns against 1.5 ns. With 0.84/0.25 um it is 1.32 ns. On that bench oa's undershoot grows from 4 to 41 mV as an now falls faster, and device_v_max stays at 5.589 V. We left b's pull-down alone: the same change there took cell B's obb to -0.13 V and device_v_max to 5.65 V.
