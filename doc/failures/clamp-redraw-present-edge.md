# Compact clamp moved the present edge ahead of the recharge block's rhn edge

## What was seen
On the power-down bench at ff_hot, every block extracted, device_voltage_powerdown read 5.5934 V with the compact clamp (2727ddb) against 5.5898 V with the clamp of 3b89f08 (both runs on one machine, `signoff sim signoff/wooshift.toml powerdown --corner ff_hot`). The worst device is the same in both runs: the recharge block's x15, from e4 to oa, about 1337 ns into the bench.

## Cause
At that point VDDL is returning (0.97 to 1.10 V). sense falls, present rises, and Xresetpresent shares clamp's charge with reset_mid, so clamp dips to 4.75 V and climbs back through limit2. Then rhn rises and lifts the recharge block's e2, e3 and e4 above VDDH. Xen_c, whose gate is clamp, is their only way back to vddh, so e4 peaks higher when clamp has climbed further.

The compact clamp carries less wiring on sense (11.5 fF, 14.1 fF before) and present (3.9 fF, 4.6 fF before). present therefore passes 1 V about 3 ns earlier (1.03 V against 0.89 V at 1289.7 ns), clamp stands at 5.14 V instead of 5.10 V when rhn rises, and e4 peaks 3.6 mV higher. No coupling in the clamp takes part. A scratch copy of the same run with 2.6 fF added from sense to vss in the extracted clamp read 5.5895 V.

The same redraw took the other figures of the bench the other way at ss_hot: collapse_out_low from 362.8 to 355.6 ns and wake from 326.2 to 325.5 ns.

## Fix
None in the clamp. Restoring the load would slow the VDDL sense only to hold the timing of an overshoot in another block, which is an open item (5.590 V, signoff/pending) and whose layout is being redrawn as well. The figure should be read again once the recharge block's redraw is in.
