# Wider clamp reset stack raised the device voltage

## What was seen
The clamp decks in benches/clamp, run by `make clamp-records` on the schematic, put up to 5.560 V across the `present` device of the reset stack at fast hot (dominance deck, `r` and `pdn` driven with VDDL absent), 5.541 V at fast cold (marginal deck) and 5.512 V at fast hot with the latch clear (reset and recharge decks). The earlier block figures were 5.505 to 5.519 V. In each case the worst moment is the falling edge of an `r` pulse, and `reset_mid` goes to -61 mV (dominance) and -12 mV (reset) while `clamp` or `present` sits at VDDH.

## Cause
The reset stack was widened so that a 1.2 V wake pulse clears the latch: `r` and `pdn` devices from 0.42 to 2 um, the `present` device from 0.42 to 1 um. The falling `r` edge couples through the gate overlap of the 2 um `r` device, about five times that of the minimum device, onto `reset_mid`. The 4 x 4 um capacitor on that node was sized for the minimum device. Run through `signoff sim --schematic` at typical and fast hot with a scratch configuration whose schematic is the version of `cells/wooshift_clamp.spice` with minimum pd and reset devices, the same decks gave 5.520 V (dominance) and 5.505 V (reset) at fast hot, as the earlier figures did.

## Fix
None is in the cell yet. In a scratch run of the dominance and reset decks at fast hot with the reset capacitor at 8 x 8 um (four times the area), dominance read 5.524 V and reset 5.511 V, the latter now from the latch pull-up at the pd edge. That is a candidate, and it costs about 48 um2 of MIM.
