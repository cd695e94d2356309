# Cell input drivers after the compact redraw

## What was seen
With all six blocks compact (merge a88cb6c, every block extracted), the benches at ff_hot read (`signoff sim signoff/wooshift.toml BENCH --corner ff_hot`):

| Bench | device_v_max | thin_v_max |
|---|---|---|
| toggle | 5.593 V | 2.055 V (a at -0.105 V) |
| idle | 5.606 V (obb at -0.106 V, 12202 ns) | 2.051 V |
| powerdown | 5.607 V (obb at -0.107 V, 4522 ns) | 2.054 V |

Before the redraw they read 5.589, 5.586 and 5.590 V, and 2.018 and 2.047 V (CI run of 1727fe0).

## Cause
- obb: when b falls, pd_obb turns off and its overlap takes the low obb below vss until bn has risen and ob has fallen far enough to turn pu_obb on. The drivers' slow 0.42/0.5 um pull-downs were chosen so that the falling input comes after the rising one. On the compact drawing b carries 3.5 fF of wiring instead of 7.3 fF and bn 1.1 instead of 1.7 fF, so both falls came sooner, and obb, with less wiring of its own, moved further.
- a: as oa falls, dm_oa's overlap pushes charge onto a, which its 0.42/0.5 um pull-down held on 6.9 fF of wiring before and holds on 1.7 fF now. an has had a 0.84/0.25 um pull-down for the same reason since an-dummy-kick.md.

## Fix
Xb_n and Xbn_n are now 1 um long, and Xa_n is 0.84/0.25 um as Xan_n. In the drawing bn_n, b_n and h_b moved to make room, and the area is unchanged. Scratch copies of the three runs with only the sizes changed in the extracted netlists located each part (the first three rows on the drawing of a88cb6c, the last two on the final drawing):

| Change | idle | powerdown | toggle thin_v_max |
|---|---|---|---|
| none | 5.606 V | 5.607 V | 2.055 V |
| Xa_n only | 5.606 V | 5.607 V | |
| Xa_n, Xb_n and Xbn_n | 5.588 V | 5.597 V | 2.026 V |
| Xa_n and Xb_n only | 5.588 V | 5.596 V | |
| Xa_n, Xb_n and Xbn_n at 0.75 um | 5.588 V | 5.596 V | |

Charge dummies on ob and obb in cell B, as cell A has, did about as well on the device figures (5.587 and 5.594 V, on the drawing of a88cb6c) but left a at -0.105 V, and were not drawn.

## Cost
The macro at VDDL 1.2 V, typical (row function_1v2), read 3 errors on the compact blocks before this change and 81 after (`signoff sim signoff/wooshift.toml macro --corner tt --at vdd=1.2`). The count sits on the edge of what the macro can follow in the deck's 60 MHz burst at 1.2 V and jumps with any change of timing: the same deck read 46 errors with the old sizes on the new drawing's wiring, 74 with the dummies in cell B, and 86 with the pull-downs at 0.75 um. The 1.2 V row is a stretch row and stays pending. The device and thin rows guard every device's rating, so the drivers were changed.
