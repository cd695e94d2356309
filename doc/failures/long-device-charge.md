# Long weak pull-up spikes its source to -12 V

## What was seen
In the delay bench at the typical corner, the node between the recharge enables and the weak pull-up (one pfet_g5v0d10v5 of 0.42/10 um) went to -12.5 V on fast oa and oab edges, and device_v_max read 17.6 V.

## Cause
The node has a fraction of a fF, and the kit model's quasi-static charge partition of a 10 um channel moves charge onto it faster than anything can restore it. A lone test deck gave -31 V for L = 10 um, -7 V for 4 um and -0.56 V for 2 um on a 0.2 ns drain edge.

## Fix
Each weak pull-up is now eight 0.42/1 um pfets in series with their gates on vss. The inner nodes stay between 1.0 and 1.4 V on the same edge.
