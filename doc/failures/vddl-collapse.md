# VDDL collapse put 6.06 V on a gate

## What was seen
On every loss of VDDL in the power-down bench, cell A's Xpd_oab saw 6.06 V from its source (oab, 5.48 V) to its gate (a, -0.58 V) at ff_hot, 5.72 V at tt. With holders that keep a and b at vss while the clamp is set (scratch run at ff_hot, schematic), a stayed within 2 mV of vss, but oa itself rose to 6.04 V.

## Cause
When VDDL goes, a, an, b and bn float. The clamp latch sets as the sense node rises, and its clamp_n edge comes about 40 ns ahead of its clamp edge, because clamp is pulled up through the long limiter of the latch. Cell A's forcing pfet on clamp_n raised oab while oa was still floating high. oab is the gate of pu_oa, so it pushed oa and mid_oa 0.5 V above VDDH. Only when clamp rose did the forcing nfet pull oa down, and that 5.5 V fall coupled the floating a to -0.58 V through the 4.8 um pull-down dummy.

## Fix
The forcing pfet now drives mid_oab, so oab is pulled up through pu_oab only once oa has fallen. Two nfet_g5v0d10v5 devices in the front end, gated by clamp, hold a and b at vss while the clamp is set. an and bn get none, because they are driven high while the clamp is set with VDDL present, and the collapse couples them upward. On the power-down bench at ff_hot (schematic) oa now peaks at 5.55 V just before it is forced low, a at 15 mV, and an at 0.35 V.
