# t_d chain first sized four times too long

## What was seen
With 2 x 2 um thin MOS capacitors on the two limited stages, t_d was 8.5 to 9.0 ns at the ss corner, -40 C, VDDL 1.5 V, while cell A needs about 1.1 ns to reach VDDH - 0.1 V there.

## Cause
The plan budgeted 2.0 ns for cell A at the slow corner, but the first cut of cell A switches in about half that, so t_d sized from the plan's budget was far longer than needed and pushed t_d plus cell B toward the 10 ns half-period limit.

## Fix
The capacitors were cut to 1.4 x 1.4 um. t_d is now 4.8 ns at ss -40 C, 4.7 ns at ss 125 C, 2.3 ns at typical, 1.6 to 2.0 ns at ff 125 C and 1.4 ns at ff -40 C, against a full-swing cell A delay of 1.1, 1.4, 1.0, 1.0 and 0.8 ns. The ratio is below the plan's factor of 2 at the fast corners, because the fast corner's cell A delay is set by the 5 V pull-ups that t_d does not track. These figures come from a scratch deck of the front end, cells and buffer with an ideal clamp.
