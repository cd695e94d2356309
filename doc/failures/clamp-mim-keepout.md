# Clamp capacitors too close to other metal3

## What was seen
The first drawing of the clamp put the four MIM capacitors in one band over the pfets, with metal3 spines from the nfet contacts rising to via3 landings just below the plates and via2 contacts dropped straight into the sense plate. `signoff run signoff/wooshift_clamp.toml --only drc` failed capm.2a, capm.2b, capm.2b_a, capm.8, capm.11, m3.3cd and m3.6, 15 of them on plate-to-metal3 spacing alone.

## Cause
The kit keeps every unrelated metal3 1.2 um from a MIM bottom plate (capm.2b_a) and 1.34 um from capm (capm.11), two bottom plates 1.2 um apart, and no via2 under capm. The band was also too narrow for four generated cells at those gaps, which put the 3 x 3 um and 4 x 4 um cells 0.3 um apart in one column. The 0.42 x 0.32 um metal3 under a lone via3 is below the minimum area.

## Fix
- No metal3 is used for routing. Every nfet net now leaves upwards on metal1, so the nfets have their gate contacts below and their gates are reached across their own channels.
- The sense, vddh and vss bottom plates are contacted through via2 in the wide right margin of each generated cell, away from capm. The top plates are reached on metal4 from via stacks on the metal2 tracks at least 1.2 um below the plates.
- The 4 x 4 um capacitor sits over the nfets, mirrored so that its top plate faces the reset_mid stack, and the other three share the band over the pfets with 1.2 um between plates.
- Via stacks carry a 0.5 um square of metal3.

DRC and LVS are clean, at 341.73 um2.
