# Buffer rows too close for the 5 V tap rule

## What was seen
The first DRC run of the drawn output buffer (`signoff run signoff/wooshift_buffer.toml --only drc`) reported 70 Magic errors "MV Diffusion in N-well to P-tap spacing < 0.76um (diff/tap.20 + diff/tap.17,19)", all along the gap between the pfet row and the nfet row.

## Cause
The nfet row's p-tap ring was placed 0.27 um outside the n-well, which clears the plain tap to n-well rule (0.13 um). The n-tap ring of the pfet row is 5 V diffusion 0.33 um inside the well edge, so it stood only 0.60 um from the p-tap, and diff/tap.20 asks for 0.76 um.

## Fix
The p-tap ring now sits 0.45 um outside the well, 0.78 um from the n-tap ring. DRC is clean, and the channel between the rows grew by 0.18 um.
