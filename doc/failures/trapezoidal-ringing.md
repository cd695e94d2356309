# Device voltage read from trapezoidal ringing

## What was seen
After the third device-voltage attempt, the toggle bench at ff_hot read 5.686 V, set by the inverter that drives cell A's switch-kick dummy (obi 0.19 V above VDDH at 2502.6 ns). The same deck with its time step cut from 0.1 ns to 0.02 ns read 5.586 V, and the inverter was no longer among the worst devices (toggle bench, schematic, ff_hot, run on a scratch copy of the deck).

## Cause
The dummy-driving inverters have outputs of about 2 fF that settle much faster than 0.1 ns. Trapezoidal integration at that step rings on such nodes after each edge, and the ringing is numerical.

## Fix
Every configuration sets `method=gear` in its `[spice]` options. With Gear at 0.1 ns the toggle bench at ff_hot reads 5.586 V on the schematic in 26 s, the figure that trapezoidal gives at 0.02 ns in about five times the time. The worst device is then cell B's pull-up on ob, with mid_ob 86 mV above VDDH during a recharge pulse.

With cells A and B extracted, the CI run reads 5.676 V at ff_hot, and the worst device is again cell A's kick inverter (obbi 0.18 V above VDDH at the PD edge, 2001.3 ns). That excursion was not checked at a finer step. It stays in the open device_voltage row.
