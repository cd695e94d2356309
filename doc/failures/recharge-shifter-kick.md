# Recharge shifter outputs kicked below vss

## What was seen
In the toggle bench at ff 125 C, VDDH 5.5 V, the shifter outputs of the first recharge block (ah and rh) went about 0.57 V below vss at each a or rch edge, so the shifter pull-ups saw 6.08 V from source to gate. It was the worst device of the run.

## Cause
Two effects add. The pull-down that turns off drags its output down through its overlap while the cross-coupled pull-up is still off. Then that pull-up, a long 0.42/4 um device, draws its channel charge out of the same low output as it turns on. Splitting the pull-up into three 0.42/1 um devices in series did not help and pumped the inner nodes of the stack 0.4 to 0.6 V above VDDH.

## Fix
- The shifter for a was removed. The pull-up for oa is now selected by oab and the one for oab by oa, since the cell's own low node tells which side must be high.
- The r shifter uses narrow pull-downs (0.42 um) and short switching pull-ups (0.42/0.5 um) behind long always-on limiters (0.42/8 um), with a 1.5 x 1.5 um MIM capacitor on each output.
- Slow-fall r and rn drivers (thin nfets of 0.42/4 um) were tried and dropped, because the long nfet's channel charge pushed r itself 0.4 V below vss.

In a scratch deck of the shifter alone at ff 125 C the outputs now dip 30 to 80 mV below vss. In the toggle bench at ff_hot the shifter's worst device reads 5.68 V, and the worst device of the whole run (5.74 V) is now in the cells. The device_voltage row stays open.
