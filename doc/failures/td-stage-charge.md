# Second t_d stage took t2 below vss

## What was seen
On the toggle bench at ff_hot, extracted, t2 reached -0.115 V as s1 fell, and the s2 pull-down saw 2.04 V from s2 to t2.

## Cause
The thin switch sat above the 5 V limiter, so t2 was tied to vss only through the limiter's 1 um channel. When s1 fell, the switch's channel charge went onto t2 faster than the limiter could take it away.

## Fix
The limiter now sits above the switch (s2, limiter, t2, switch, vss), so the switch's source is vss and t2 is held by the switch itself while s1 is high. t2 now rises to about 1.6 V while s2 is high and stays within 18 mV of vss. The new order and the longer wiring on s2, whose track now also runs to the 5 V devices, stretched t_d (a to b) from 1.28 to 1.55 ns at ff_hot and from 1.77 to 2.11 ns at tt. That also lowered cell A's high node step at ff_hot from 0.144 to 0.097 V. The first stage (s1, t1) is left in its old order, because t1 stays within 20 mV of vss.
