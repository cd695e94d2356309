# Drawn front end stretched a 5 ns pulse past the delay limit

## What was seen
With all six blocks extracted, the macro bench counted one error at ss_cold and one at ss_hot, both 6 ns after the end of the 5 ns high pulse of the short-pulse sweep (14631 ns), where out was still at 4.50 V (ss_cold) and 1.99 V (ss_hot). This was the CI run of a clean clone of 44e0e5e. Earlier CI runs, with the front end as schematic, counted none.

## Cause
The drawn front end carries 126 fF of wiring, about 8.5 fF each on ingn, q, qn and a, which doubles its delay at ss_cold. A pulse as long as the macro deck's 5 ns minimum is held by the handshake until cell B's copy of its first edge returns through bdone, so its second edge leaves late. The loop became longer than the pulse plus the 6 ns that the bench allows.

## Fix
The handshake return (d1, d2) keeps its 0.5 um nfets but has minimum-length pfets. A scratch copy reads no error at ss_cold with this (`signoff sim signoff/wooshift.toml macro --corner ss_cold`), 3.15 V at 14631 ns with 0.5 um nfets alone, and 4.50 V with the old sizes. The front end's wiring itself is still to be cut (shared diffusion rows and a shorter q route).
