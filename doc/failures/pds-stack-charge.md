# Clamp set stack took its inner node 0.3 V below vss

## What was seen
On the toggle bench at ff_hot, every block extracted, the top device of the front end's pds pull-down saw 2.26 V from pds (1.965 V) to pds1 (-0.297 V) at the PD edge. The power-down bench gave 2.28 V at ff_hot and 2.16 V at tt. A 1.8 V device is held to 1.95 V.

## Cause
The stack was three 0.42/0.5 um nfets, all gated by pdn. As pdn fell they turned off together, and the channel charge of the upper two went onto pds1 and pds2, which nothing tied to a rail any more. Both stayed 0.25 to 0.3 V below vss while pds rose to VDDL.

## Fix
Only the top device switches now, a 0.42/0.15 um nfet on pdn. Below it two 0.42/0.67 um nfets with their gates on vddl keep the 2 ns fall and tie pds1 and pds2 to vss, so the switch's charge drains away as it is released. On the toggle bench at ff_hot pds1 and pds2 now stay within 25 mV of vss.

We first put the vddl-gated devices above the switch, as the inner nodes then follow pds. That added their channels to the load of pds, and the clamp block bench read a set of 2.036 ns at ss_hot against 2.020 ns before. With the switch on top it reads 2.019 ns. The bench's copy of the pds stage was changed to match.
