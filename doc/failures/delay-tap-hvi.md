# Thin tap line under the front end's 5 V nfet

## What was seen
A KLayout check outside the sign-off reported the front end's p-tap line T1, under the rail between bands A and B, 0.06 um from the hvi of hold_n (hvdifftap.23, at least 0.18 um). The kit's `sky130A.lydrc`, with its front-end rules on, also reported it 0.085 um from hold_n's hvntm (hvntm.6a, at least 0.185 um). The sign-off's DRC passed the block.

## Cause
T1 ran the whole width of the block, straight under hold_n, the one 5 V nfet of band A, whose diffusion lies 0.355 um from the tap line's centre like the thin devices beside it. Magic grows hvi and hvntm 0.185 um past 5 V diffusion and compares thin and 5 V diffusion only of one type, and the sign-off's KLayout deck, `sky130A_mr.drc`, has no hvi or hvntm spacing rule.

## Fix
T1 is drawn in two pieces that stop 0.49 um short of hold_n's diffusion on each side: 0.185 um to the markers, 0.185 um clear of them, and the 0.12 um by which `tap_line`'s diffusion passes the ends it is given. hold_n's body is tied by the pieces either side. The sign-off's DRC and LVS pass, `sky130A.lydrc` reports neither rule at hold_n, and the front end's wiring stays 82.9 fF (the CI run of 7ca10a6).
