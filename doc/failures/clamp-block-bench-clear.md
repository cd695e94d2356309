# Clamp block bench timed the set from a half-cleared latch

## What was seen
`benches/clamp_block.sp` clears the clamp latch with an r pulse and then times pd to clamp_n falling. It accepted clamp_n as cleared at 90 % of VDDH, 70 ns after the pulse. On the schematic clamp clamp_n was still 0.12 V short of VDDH at ss_hot (4.378 V of 4.5 V), and the set read 1.648 ns against 1.943 ns extracted (`signoff sim signoff/wooshift_clamp.toml clamp_block --corner tt,ss_cold,ss_hot,ff_hot` with and without `--schematic`, at 432afa7). A run that failed the check also printed set_ns = -1, which the at-most row would have read as met.

## Cause
clamp_n rises through the latch's 8 um limiter onto its bias capacitor, which takes longer than 70 ns at ss. A latch only partly cleared needs less swing to set, so it sets sooner than the real one.

## Fix
pd now rises at 300 ns, clamp_n must be within 20 mV of VDDH at 299 ns, and a run that fails this prints no set_ns, so the row reads not measured and fails (checked once with a patched copy in which pd is high from the start). The schematic now reads 1.720 ns at ss_hot and the extracted clamp 1.943 ns, unchanged, against 2 ns.
