# Planted cell fault stopped the toggle measure after cell B's keepers

## What was seen
On the clean CI run of 17b10b1, the first with cell B's input keepers, `signoff run signoff/wooshift.toml` ended in SIGNOFF FAIL on its faults check: under the planted cell fault (cell A's ob and obb exchanged), the toggle bench at ss_cold gave no figures, because its measure found no rising crossing of b after 281 ns, and the row swing_25mhz could not fail.

## Cause
A keeper is stronger than the front end's driver of its input. In a DC run at ss, -40 C, VDDL 1.5 V and VDDH 4.5 V (a scratch deck of the b driver's 1.26/0.15 um pfet against the two 0.42/0.5 um keeper nfets with their gates at VDDH), b stops at 0.69 V. In the circuit this never happens: the keeper's inverter-gated device is off once cell A has switched, before the front end drives b, so b at most waits for cell A. Under the planted fault cell A switches only after cell B, so the two cells wait on each other, and at ss_cold b never rises. The toggle measure read t_d from a to b before it reported the missed half periods, and stopped there.

## Fix
The toggle measure still fails a run in which out follows in but b does not follow a. Where out has already missed half periods, it notes that t_d was not read and reports the missed half periods, which is what the row judges (tests in `tests/test_measure.py`). With that, the planted fault reads 20 missed half periods at ss_cold and at ss_hot, and the faults check passes (CI run of 1727fe0, the fault's toggle runs read from their post logs). The fault's first lines now say that the cells wait on each other. The keepers were not weakened: a limiter in series (0.42/4 um, gate on vddhc) would let b reach 1.34 V in the same DC run, but cell B has no free place for it.
