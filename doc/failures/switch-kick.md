# Series switch kicks the floating node above VDDH

## What was seen
In the first cell A, the node left floating high (oa after a rising input, oab after a falling one) rose 0.29 V above VDDH when cell B opened its series switch (scratch deck with ideal a, an, b, bn drivers, ss corner, -40 C, VDDH 4.5 V). The plan expected 5 to 25 mV. With a 10 fF node, a lone switch (1.5/0.5 um) gave 375 mV for a 0.1 ns gate edge, 195 mV for 0.5 ns and 95 mV for 2 ns, so the overlap charge after turn-off alone is near 100 mV.

## Cause
The switch channel charge and its gate overlap land on a node of only 10 to 15 fF. At VDDH 5.5 V every millivolt above the rail counts against the 5.5 V device limit.

## Fix
Each floating node got a dummy pfet (0.6/0.5 um, source and drain on the node) driven by a small inverter of the switch gate, so its channel forms just after the switch opens and takes the charge back. The settled offset moved to -37 to +56 mV over the corners, but the inverter delay leaves a transient peak of 50 to 150 mV. The device_voltage row stays open on this. A second pass must remove the peak, for example by timing the dummy from the edge that opens the switch.
