# Clamp set delay over 2 ns once drawn

## What was seen
`signoff sim signoff/wooshift_clamp.toml clamp_block` gave pd to `clamp_n` at VDDH/2 in 2.033 ns at ss_hot and 1.859 ns at ss_cold on the extracted clamp, against 1.804 and 1.645 ns on the schematic. The earlier block note had the set within 2 ns.

## Cause
The drawn `clamp_n` carries about 9 fF of wiring, 5.1 fF of it to vss. The mirrored latch puts the two halves 18 um apart, so `clamp` and `clamp_n` cross the cell on metal2 tracks, and as neighbours they coupled 3.15 fF, which counts about twice because the two nodes swing in opposite directions during the set. The schematic alone reads 1.80 ns at ss_hot, so 2 ns leaves no room for any wiring.

## Fix
sense runs between the two tracks now. The coupling is 1.84 fF and the set 2.020 ns at ss_hot. The row, first written at 2 ns, still misses at ss_hot and is listed as pending with that figure. The budget would allow more: at ss_hot the front end takes 0.40 ns to `pds` and the buffer 2.26 ns from `clamp_n` to out at 0.5 V (a scratch deck with the schematic buffer and 1 pF), and PD to out at 0.5 V was 4.70 ns at ss_hot and 4.09 ns at ss_cold on that deck. We did not raise the limit after seeing the miss. The next step is a faster set device or less wiring on `clamp_n`.
