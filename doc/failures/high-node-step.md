# Cell A's high node settles below VDDH after every edge

## What was seen
After each input edge the node that cell A leaves floating high (oa after a rise, oab after a fall) settled below VDDH and stayed there until the next recharge pulse. On the toggle bench, 100 ns after the 800 ns edge, it was 0.41 V low at tt and 0.57 V low at ff_hot on the extracted cells. The switch-kick dummies were taken to be the cause, but a scratch run of the same deck at ff_hot with both dummies and their inverters removed from cells A and B (schematic) still settled 0.50 V low (5.00 V on 5.5 V).

## Cause
The recharge block hung its two weak pull-up stacks below a shared enable at vddh, with the side select at the top of each stack. Between pulses the stacks were joined to the cell nodes through the select devices and to each other through e2. Their 16 channels, with gates at vss, hold about 20 fF. While a node falls, the select device of its side is still on, so the stacks drain into it. When the other node rises, the switch of cell B opens 1.7 ns later (ff_hot), and the stacks then recharge from the floating node through about 200 kOhm. The scratch run showed oa, e2, e3 and the stack nodes all settling together at 5.23 V.

A scratch run with only the select devices moved to the node end left oa 0.27 V low at ff_hot. A run with the stacks isolated completely left oa 0.12 V above VDDH instead, which is the switch kick that the dummies in cell A are there to cancel.

## Fix
The stacks now hang from vddh through the clamp device alone, so they stay at VDDH between pulses. Each is cut off at the node end by its own pulse switch (gate rhn) in series with the select device. The end of each pulse then put the pulse switch's channel charge on the node, 60 mV above VDDH at tt, so each pulse switch output carries a dummy of the same size driven by rh, which falls just before rhn rises.

Cell A's kick dummies went from 0.6 to 0.42 um, because the drawn cell also couples its dummy gates onto the output nodes (see obi-coupling.md). The toggle bench now reads oa 32 mV below VDDH at ff_hot, 33 mV at tt and 38 mV at ss_cold, 100 ns after the 800 ns edge (`signoff sim signoff/wooshift.toml toggle --corner C` on cells A, B and the buffer extracted, the recharge block as schematic). The end of a recharge pulse leaves the node 1 to 6 mV above VDDH on the same runs (7 to 13 mV on the schematic).

With every block drawn and the t_d limiters at 1 um, ff_hot reads 0.144 V again, for another reason. oa is still rising when cell B opens the switch (ob passes 3.8 V 2.7 ns after a, with oa at 5.31 V), and oa stops at 5.36 V with no drop after (toggle deck at ff_hot, signoff sim of cb80f7b). This is listed as pending.
