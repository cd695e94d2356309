# Core block run stopped at the first falling edge

## What was seen
The first core block run of the model (`model/blocks/core.sp`, ss_cold, VDDL 1.5 V) stopped at 120 ns with "Timestep too small", at the falling edge of q, so its fall delay, slews and idle figures were missing.

## Cause
The deck asked for `tran 0.02n`, a finer step than any other bench uses. Why the step control gave up at that edge was not analysed further. The same deck runs through with `tran 0.02n 2.4u 0 0.05n` and with `tran 0.1n`.

## Fix
The block decks use `tran 0.1n` as the other benches do. The 0.05 ns run gave core_rise 1.443 ns and core_fall 0.874 ns, and the 0.1 ns run 1.444 ns and 0.875 ns, so the coarser step changes the delays by less than 2 ps.
