# Faster rh and rhn edges on the compact recharge block

## What was seen
The first compact recharge block (commit c7cb7bf, with the compact cell B of 894a230) met its own row, but the toggle bench at ff_hot read device_voltage 5.600 V against 5.589 V before the redraw (`signoff sim signoff/wooshift.toml toggle --corner ff_hot`). The worst device was sel_oa, from e4 at 5.563 V to oa pulled 47 mV below vss at the first input edge. After each recharge pulse oa settled 67 mV above VDDH, and e4 keeps that level once oab turns sel_oa off.

## Cause
The redraw cut the wiring on rhn from 9.3 to 5.2 fF and on rh from 11.5 to 6.0 fF (extraction of each layout, `python3 -m measure.wiring`). rhn now rises faster, so more of en_oa's channel charge is pushed onto the released node instead of leaving through the weak stack while the switch turns off. The dummy on e4 no longer makes up for it. Less wiring on oa (6.6 to 1.2 fF in this block) adds a little to the step.

## Fix
Scratch copies of that run with capacitors added to the extracted recharge block located the cause:

| Added | Worst device |
|---|---|
| 5 fF on rh | 5.601 V |
| 5 fF on rhn | 5.594 V |
| 10 fF on each | 5.589 V |
| 20 fF on each | 5.583 V |

The MIM capacitors on rh and rhn, there to slow these edges, went from 1.5 x 1.5 um to 3 x 2.5 um (about 15 fF each), over the A and B rows. The toggle bench at ff_hot now reads 5.589 V, again from sel_oa, and the restore row 17.2 ns at ss_hot against 14.1 ns with the small plates.
