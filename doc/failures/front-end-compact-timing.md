# Compact front end sped up b, bn and t_d

## What was seen
With the compact front end (commit 6efea67) and the other blocks as drawn in 3b89f08, every block extracted, the benches at ff_hot read worse than with the old front end on the same checkout:

| Bench | Figure | Old front end | Compact front end |
|---|---|---|---|
| toggle | device_v_max | 5.590 V (recharge x15) | 5.633 V (cell A Xiob_p, obi to ob, 2206.3 ns) |
| toggle | high_step_v | 0.061 V | 0.097 V |
| toggle | td_rise_ns, td_fall_ns | 1.64, 1.33 | 1.41, 1.37 |
| powerdown | device_v_max | 5.590 V (recharge x15) | 5.651 V (cell A Xiob_p, 38756.7 ns) |

The runs are `signoff sim signoff/wooshift.toml toggle|powerdown --corner ff_hot`. The rows device_voltage and device_voltage_powerdown were already missed with the old drawing, and high_node_step is still met.

## Cause
The compact drawing carries less than half the old wiring on the t_d chain and the cell B drivers, so those edges come sooner and faster.

- ob: cell B's ob dips to -0.116 V where it dipped to -0.043 V. s3 has 2.3 fF of wiring (4.5 fF before) and bn 1.1 fF (1.7 fF before), so bn now falls 0.18 ns after b rises where it fell 0.33 ns after (50 % points, 0.1 ns steps interpolated). When bn falls, obb has not yet fallen far enough to turn cell B's pull-up on, and the overlap of Xpd_ob takes the floating ob below vss.
- High node step: t_d from a to b fell from 1.64 to 1.41 ns on the rising edge, because s1 and s2 lost 2.3 and 6.0 fF of wiring. Cell A's oa is then still rising when cell B opens its switch (high-node-step.md).
- a: its wiring fell from 6.9 to 1.7 fF, so the charge that cell A's oa dummy pushes onto a as oa falls takes it to -0.074 V (-0.045 V before). This sets thin_v_max at 2.024 V once the rn coupling is removed (front-end-rn-coupling.md).

## Tried and not kept
Scratch runs of the toggle deck at ff_hot on the extracted netlists of the first compact drawing, with capacitors from front end nets to vss added to the netlist:

| Added | device_v_max | high_step_v | td_rise_ns |
|---|---|---|---|
| none | 5.630 V | 0.098 V | 1.41 |
| 2 fF on s3 | 5.612 V | 0.098 V | 1.41 |
| 4 fF on s3 | 5.602 V (cell A's obb inverter, at the other edge) | 0.098 V | 1.41 |
| 1.5 fF on bn | 5.616 V | 0.098 V | 1.41 |
| 4 fF on s2 | 5.587 V | 0.075 V | 1.52 |
| 4 fF on s2, 3 fF on a, r to rn moved to vss | 5.590 V | 0.076 V | 1.52 |

The macro deck at VDDL 1.2 V and tt, on the same netlists, counted 90 errors with 4 fF on s2 and 3 fF on a, against 83 without, so drawing the capacitance back onto the t_d chain gives up the 1.2 V stretch that this redraw was meant to help. It was not drawn.

## Open
The skew between b and bn and the length of t_d are now set by the front end's devices rather than by its wiring. Getting the old margins back needs a change to the schematic, such as a larger s2_c or a slower bn pull-down, which lies outside the layout. Cells A and B are being redrawn at the same time and will move these figures again, so the change is best chosen on the combined drawing.
