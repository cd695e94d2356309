# Clamp sense track kicked by clamp_n

## What was seen
On the power-down bench at ff_hot, with every block extracted, `sense` fell from 13 mV to -48 mV at each pd edge that set the latch with VDDL present (5.548 V across the stack's last pfet and the `present` pfet). It also went to -15 mV when a wake pulse cleared the latch. On the schematic clamp the pd edge moved `sense` by only a few millivolts. The same bench showed `clamp` 40 mV above VDDH (5.540 V) each time `present` rose at the end of a VDDL ramp.

## Cause
The metal2 track of `sense` ran between those of `clamp_n` and `clamp`, which coupled it by 1.13 and 0.90 fF. The fast fall of `clamp_n` at the set, and of `clamp` at the reset, reached `sense` before the weak Xsense could hold it. The `present` track lay next to `clamp` (1.30 fF), and `clamp` is held high only through the long limiter.

## Fix
The tracks now run `clamp`, vddh, `clamp_n`, `present` and `sense` from the top. vddh reaches the gates of the two new shield nfets on its track, and vddl is only the gate contact of Xsense. `sense` couples 0.15 fF to `clamp_n` and 0.20 fF to `clamp`, and `clamp` 0.29 fF to `present`. On the same bench `sense` stays at 8.7 mV or more at the pd edge, and `clamp` rises at most 15 mV above VDDH. With `present` beside `clamp_n` the set at ss_hot takes 1.944 ns, against 1.930 ns with `present` beside `clamp`.
