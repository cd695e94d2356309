# MIM plates and HVI notches in the recharge layout

## What was seen
The first DRC of the recharge block failed capm.2b_a and capm.11 (metal3 of other nets 0.75 um from a plate), hvi.2a at the n-channel pair's bottom ring, and a few metal3 and metal4 spacing and area rules at the via stacks of the top plates.

## Cause
- Metal3 of another net must stay 1.2 um from a MIM bottom plate and 1.34 um from its capm. The e2 route and the top-plate via stacks were closer.
- The n-channel ring had been moved 0.34 um down to make room for a via. The HVI that Magic derives around the devices and around the ring then no longer merged, and left gaps under 0.7 um. On the ring's right side, drawn 0.28 um wider than the generator would, a 0.2 um notch in the HVI remained.
- Small metal3 landings under via2 and via3 were below 0.24 um2, and metal4 wires 0.3 um wide left 15 nm steps against the 0.33 um via3 pads.

## Fix
The two plates abut over the right half of the block, clear of the e2 route. The top plates reach their nets through metal4 below the plates, to via stacks beside them. The n-channel ring keeps the generator's 0.525 um on every side, and the vss via moved to the ring's left strap. The via stacks got 0.6 um metal3 pads, and the metal4 ends match the via3 width.
