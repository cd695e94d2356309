# Ring and plate spacing in the compact clamp

## What was seen
The compact clamp's first drawings failed DRC in three places, in `signoff run signoff/wooshift_clamp.toml --only drc,lvs` and in Magic's full rule deck run on the drawn GDS:
- licon.14 and licon.9 + psdm.5a under the 2 um pd, pdn and r devices, with the p-tap ring centred 0.2 um below their gate contacts;
- diff/tap.20 along the whole gap between the rings, with the ring centres 1.05 um apart;
- met4.5b between biasclear's strip and resetcap's top plate, and capm.8 at biasset's vddh via2, which had landed inside its capm.

## Cause
- The gate contacts need 0.235 um to p-tap, which puts the ring centre 0.3 um below the contact row rather than 0.2 um.
- The p-tap ring from `guard` is 0.3 um wide, not 0.29 um like the n-tap ring, so 1.05 um between centres left 0.755 um between the taps against 0.76 um.
- A top plate wider than 3 um needs 0.4 um to other metal4, not 0.3 um. biasset was turned by 90 degrees instead of 270, which put its strip below the capm, so the via2 meant for the strip fell on the plate, and the clamp and vddh metal4 met the wrong plates.

## Fix
The p-tap ring sits 0.3 um below the lowest gate contacts and 1.06 um below the n-tap ring, resetcap moved 0.1 um right, and biasset is turned by 270 degrees. DRC is clean and LVS matches (2727ddb).
