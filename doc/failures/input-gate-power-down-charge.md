# Input gate's inner node went below vss at each PD edge

## What was seen
On the power-down bench at ff_hot, every block extracted, g1 reached -0.13 V each time pd rose with in low, and the input device (gated by in, from ingn to g1) saw 2.07 to 2.08 V. At tt the same device read 1.93 V once the pds stack was mended.

## Cause
g1 lies between the in device and the pdn device of the input gate's nfet stack. With in low, pdn falling turns the pdn device off and its channel charge goes onto g1, which then has no path to either rail.

## Fix
An nfet from vddl to g1, gated by pd, holds g1 near VDDL less a threshold while pd is high. It turns on as pd rises, just before pdn falls, so the kick has somewhere to go. We tried a pfet from vddl gated by pdn first, which held g1 at VDDL but lifted it 0.13 V above VDDL at tt as pd fell, when that pfet turned off. On the power-down bench at ff_hot g1 now stays within 30 mV of both rails.

g2, below the pdn device, still dips to -0.08 to -0.10 V while the clamp is set, as it did before (-0.12 V), because both devices beside it are then off. No device on it comes near the limit, since g1 is at most 1.55 V at that time. The pd wire for the new device first ran beside g2 and pds2 and deepened that dip to -0.106 V on the toggle bench, so it now has a track of its own over the input gate.
