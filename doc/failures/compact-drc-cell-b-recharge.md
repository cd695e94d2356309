# Thick oxide, plate and thin-to-thick spacing in the compact cell B, recharge block and front end

## What was seen
The first compact drawings failed DRC (`signoff run signoff/wooshift_<block>.toml --only drc,lvs`):
- cell B: hvi.2a, 0.7 um thick-oxide spacing, between neighbouring n-channel devices drawn 0.45 um apart;
- recharge block: capm.2b and capm.2a between the two capacitors stacked one above the other, and capm.11 against their neighbours' metal3;
- cell B, with its mid node capacitors: capm.2b between the two plates 0.6 um apart;
- front end, with b_n and bn_n lengthened to 1 um: diff/tap.22 and 23, 0.36 um from thin to thick n-diffusion, beside h_a and h_b.

## Cause
- Magic grows the thick-oxide marker 0.185 um around each 5 V diffusion. At 0.45 um between diffusions the two markers leave a 0.08 um gap.
- Bottom plates of separate capacitors must stand 1.2 um apart, and their capm edges 0.84 um, which two abutting generator cells do not give in the vertical direction.
- The longer devices took the thin diffusion within 0.3 um of the thick one.

## Fix
- Devices within a row of cell B stand 0.31 um apart, so their markers merge; the gate columns of its two rows still line up.
- The two recharge capacitors keep 0.44 um between their cells with one metal3 bottom plate drawn across the gap, as do cell B's two mid node capacitors across the axis.
- bn_n moved 0.25 um left, and b_n 0.29 um and h_b 0.56 um right, into the free end of the row. LVS and DRC pass on every block.
