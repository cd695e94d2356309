# Clamp sense node lifted above VDDH by a VDDL ramp

## What was seen
On the power-down bench at ff_hot the clamp's `sense` node rose 0.137 V above VDDH during every VDDL ramp from 0 V, peaking about 560 ns into the ramp with VDDL near 0.55 V. Xsetsense, Xsense and the `present` inverter then saw 5.637 V. The clamp alone on a 2 us VDDL ramp gave 5.635 V, so the drawing was not the cause.

## Cause
The gates of the 24 pull-up pfets sat on vddl. With VDDL near 0 V the stack is fully inverted, about 150 fF of gate to channel, and a rising VDDL pushes that charge out through the channels. Until Xsense turns on, the only way out is the stack itself, several megohms to vddh, so `sense` rose at about a third of the VDDL slope. The drawn clamp added 2.35 fF from `sense` to vddl, where the sense capacitor's bottom plate lies over the straps and gates of the stack.

## Fix
- The pull-up gates are tied to vss, and the old vddl bus at the right of the stack now joins the vss strap of the latch gates. In the clamp alone this took the lift from 135 mV to 0.2 to 0.3 mV.
- That remainder was the gate overlap of Xsense, which couples the VDDL ramp into `sense` through the stack's resistance. Xshield (0.42/0.5 um nfet, gate on vddh) now stands between `sense` and Xsense. It is off while `sense` is high, so `sense` stays 0.1 mV below VDDH. Xsense went from 2 to 1.21 um so that both fit its old place in the nfet row.

The stack no longer weakens with VDDL, so its current with VDDL present rose from 0.29 to 0.73 uA at ff_hot (DC sweep, clamp alone), and the idle bench's average VDDH current at ff_hot from 0.85 to 1.29 uA, against 2 uA. The threshold at ff_hot moved from 0.851 to 0.803 V, and the sense level with VDDL present from 13 to 23 mV.

On the power-down bench at ff_hot, every block extracted, `sense` now peaks 0.11 mV below VDDH. The row still reads 5.644 V, from cell B's mid_ob (doc/failures/cell-b-mid-ob-vddl-ramp.md).

## Attempt not kept
The stack gates were first driven from a new node, held at vss by an nfet gated by `sense` and passed to vddl by an nfet gated by `present`, so that the gates stayed still until VDDL had been sensed. That also removed the lift, but the node was pulled 3.6 mV below vss by the stack as `sense` fell (5.504 V on the stack pfets), and it cost two devices and a net.
