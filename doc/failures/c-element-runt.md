# Handshake C-element hung by a runt

## What was seen
In the macro bench at the typical corner, a 0.2 ns low pulse on in left the C-element output q between 0.83 and 0.87 V for about 3 ns. out came back above 90 % only 7.6 ns after the input pulse ended, one error of the function row. With a coarser time step the same runt left oa at 2.4 to 3.3 V until the next recharge pulse.

## Cause
The C-element held its state through a weak keeper (0.42/4 um), so a runt on ingn that moved q part of the way met almost no regeneration.

## Fix
The C-element is now a static majority gate, q = not MAJ(ingn, bdone, qn), with q fed back through full-size devices. A scratch deck of the macro at the typical corner with 0.2 ns runts of 0.6 to 1.8 V depth now either swallows the runt (1.4 V deep or less) or makes a full stretched pulse (1.45 V or more), and the macro bench reads no error at the typical and ss -40 C corners.
