# Cell B's mid node left floating on a shared strip

## What was seen
On the first compact cell B (commit 894a230), with the compact recharge block, the toggle bench at ff_hot found mid_ob at 5.591 V from 53 ns to the end of the run, with ob at 0 V, so the pull-up pu_ob carried 5.591 V (`signoff sim signoff/wooshift.toml toggle --corner ff_hot`). Before the redraw the mid nodes were not among the worst devices.

## Cause
With ob low, pu_ob is off, and once oab passes VDDH less one threshold the switch sw_ob turns off too, so mid_ob floats. As oab rises the last 0.6 V, mid_ob follows it through sw_ob's gate overlap. The compact cell shares one diffusion strip between the switch and the pull-up and has 0.35 fF of wiring on it, where the old cell had two drains and 1.24 fF of wiring, so the node holds about half the charge and the coupling takes it twice as far.

## Fix
Scratch copies of the run with 1 fF and 2 fF added from each mid node to vddhc took mid_ob out of the worst devices (below 5.577 V). A 1 x 1 um MIM capacitor (about 2 fF) now sits on each mid node, their common bottom plate on the vddhc rail above the p row. The cell grew from 86.5 to 98.6 um2, and its flip row reads 1.22 ns at ss_hot.
