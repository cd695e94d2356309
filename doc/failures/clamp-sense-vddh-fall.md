# Clamp sense node pulled below vss by a falling VDDH

## What was seen
On the VDDH ramp bench at ff_hot, as VDDH fell from 5.5 V in 100 ns with VDDL present and the latch clear, `sense` went to -0.121 V while `clamp_n` was still at 5.443 V. Xsetsense, gated by `sense` with its drain on `clamp_n`, saw 5.564 V. The clamp alone gave -156 mV and 5.551 V. On the start-up bench `sense` also dipped 1 mV below vss at the end of a VDDH ramp with VDDL present (5.501 V).

## Cause
The 72 fF sense capacitor from vddh drives about 4 uA into `sense` as VDDH falls, and only the weak Xsense sinks it. `clamp_n` falls behind VDDH because biasclear and the long limiter hold it. The pairs referred to vddh stay below 5.5 V because VDDH falls faster than `sense` does.

## Attempts not kept
- The capacitor was moved to vss, and then left out. The falling VDDH no longer pulled `sense` down, but `sense` stopped following a VDDH ramp with VDDL absent. On the start-up bench at ff_hot the latch then came up clear from the bench's start state, and out rose to 5.35 V (startup_hold missed).
- With 36 fF to vddh the clamp alone read 5.504 V, and with 18 fF the devices on `sense` stayed below the latch's own 5.502 V. An estimate from the drawn coupling to `clamp_n` put the pd edge kick on so small a node at about 40 mV, more than the 23 mV that `sense` sits at, so these were not drawn.

## Fix
Xsetshield (0.42/0.5 um nfet, gate on vddh) now sits between `clamp_n` and Xsetsense, whose drain is the new node set_mid. set_mid stays a threshold below VDDH, so no device has `clamp_n` and `sense` on its terminals. The sense level with VDDL present is 23 mV, up from 13 mV (doc/failures/clamp-sense-vddl-ramp.md), which took care of the dip at the end of the ramp.

On the VDDH ramp bench at ff_hot, every block extracted, no device on `sense` is over 5.5 V. The row reads 5.566 V, from the recharge block's rn. On the start-up bench at ff_hot the row reads 5.5005 V, from the latch's supply1 and the recharge block's rhn_s, each 0.5 mV above VDDH at the end of the 1 us ramp.

Xsetshield slowed the set from 2.020 to 2.033 ns at ss_hot (extracted), because `clamp_n` must also discharge set_mid and form the channel of Xsetshield below 3.6 V. biasclear, the largest load on `clamp_n`, went from 5 x 5 um to 4.8 x 4.8 um, and the set then took 1.930 ns (1.944 ns after the track change in doc/failures/clamp-sense-track.md). In the clamp's VDDH ramp deck (schematic) every copy still sets, and the highest `clamp_n` with the worst load at ss_cold rose from 0.408 to 0.433 V.
