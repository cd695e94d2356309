# Front end tracks lifted holdn and bdone above VDDL

## What was seen
On the toggle bench at ff_hot, every block extracted, holdn reached 2.119 V at input edges and bdone 2.049 V, so the gates on them (the input gate's holdn devices, the C-element's bdone devices) saw 2.05 to 2.12 V.

## Cause
holdn is driven only by the 0.84/0.5 um 5 V pfet of the level-down and crosses the whole block on a metal2 track. The extraction gave 2.15 fF to a, 1.91 fF to t1, 1.29 fF to ingn and 0.9 fF to q, and a rising pushed holdn up by 0.17 V. bdone, held high by a minimum pfet, shared a track edge with qn, which rises while bdone is high.

## Fix
- holdn now runs next to vddl, with t1 on the other side over the t_d chain. It has two pfet MOS capacitors to vddl (1.68/1.4 um, in the empty p-channel spots above the t_d capacitors) and three level-down pfets in parallel, the extra two in the 5 V p-channel row.
- bdone now lies between the track of s1, s3 and d1 and the b track, away from qn, and its pull-up is 0.84 um wide.
- The tracks were ordered so that a weak node lies next to nets that switch before it in the same direction or after it in the other direction, because the other orders push it past its rail.

holdn now peaks at 1.988 V and bdone at 1.990 V at ff_hot. The first redraw put t1 beside t2 and b beside t2, and t2 (now swinging 1.6 V) took t1 to -0.121 V and b to -0.053 V. t2 now runs between a and s2.
