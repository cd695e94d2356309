# vddh_ramp bench read its own set-up as failures

## What was seen
The first run of the vddh_ramp bench read `out_low_max_v` = 0.48 V at tt, and at ff_hot `follow_ns` = 4100 ns on the 50 us ramp with in high (cells A and B extracted, the other blocks schematic).

## Cause
- The 0.48 V was charge left on the 1 pF load by the in-high phase before it. VDDH had dropped to 0 V with out high, and with no supply the buffer cannot discharge the load, so out still sat at 0.48 V when the in-low window opened.
- The 4100 ns was the measurement. It waited for out to pass 90 % of the full 5.5 V, which a 50 us ramp reaches only 4 us after VDDH passes 4.5 V, although out tracked VDDH all the way.

## Fix
- Both in-low ramps now come first, from a discharged output, and every window opens at the start of its ramp.
- out is judged against 90 % of VDDH at the same moment. A test with out tracking a ramp that is still rising past 4.5 V guards this. The CI run reads 20 mV and 138 ns.
