# Logic bench expected OUT too soon after the wake pulse

## What was seen
The first version of the monitor's self-checking bench required OUT to follow IN from 6 ns after the rising edge of each wake pulse. With the real-number model and the typical figures in model/wooshift_params_tt.txt, `logic/run.sh logic` read `failures = 25`, all of them samples 6 ns after a wake pulse with IN high and OUT still at 0 V.

## Cause
The rule was not one of the specification's. After a wake pulse the model releases the buffer's clamp_n only after r_ns plus clamp_n_release_ns (0.14 ns and 21.35 ns at the typical corner), so OUT follows IN about 23 ns after the pulse starts. The specification bounds only the whole wake-up, PD released to OUT following IN, at 500 ns (row wake).

## Fix
The bench now requires OUT to equal IN from 500 ns after each PD fall or reset release on, and 6 ns after each input edge once that time has passed. The wake pulse itself is checked cycle by cycle by the bench's reference of the rch pulses (third clock edge after the fall), so a late or missing wake pulse still fails. The bench then reads `failures = 0` with the real model.
