# clamp_n beside obb in the compact cell A

## What was seen
With the compact cells A and B, recharge block and clamp in (merge a5d611b, old front end), the power-down bench at ff_hot read device_voltage_powerdown 5.608 V, against 5.590 V before the redraw (`signoff sim signoff/wooshift.toml powerdown --corner ff_hot`). The worst devices were cell B's pull-up and cell A's kick inverter on obb, which sat 0.107 V below vss at 14203 ns, just after a VDDL collapse.

## Cause
Once VDDL is gone both of cell B's pull-downs are off, and the low one of ob and obb floats. Here obb drifted from 0 to -0.08 V over 100 ns while clamp_n fell slowly from 5.5 V, and the clamp's set took it to -0.107 V. The compact cell A drew f_oab and the kick inverter iobb_p as one two-finger device on a shared vddhc strip, so the clamp_n gate stood next to the obb gate, and obb's metal2 run to the inverter passed over the clamp_n contact. The extraction gave 0.18 fF from clamp_n to obb, against 0.019 fF before the redraw.

## Fix
f_oab is now a device of its own outside iobb_p, and mid_oab reaches it on metal2. clamp_n to obb fell to 0.046 fF, and the bench reads 5.595 V, now on cell B's ob as the clamp sets. Cell A grew from 126.0 to 139.4 um2. The mirror coupling from clamp to ob (0.072 fF) was left: clamp rises at the set, and a scratch copy of the run without it read 0.2 mV less.
