# Faster edges of the compact cell A at ff_hot

## What was seen
Drawn with one well and ring per device type, cell A carries 25.4 fF of wiring instead of 53.5 fF, and every edge of the macro gets faster. The high node step fell from 61 to 6 mV and the idle droop from 171 to 138 mV, but three device figures at ff_hot read a few millivolts worse (`signoff sim signoff/wooshift.toml BENCH --corner ff_hot`, every block extracted, at 3b89f08 and at 4d83fab):

| Bench and figure | 3b89f08 | 4d83fab | Worst node at 4d83fab |
|---|---|---|---|
| toggle, device_v_max | 5.5895 V | 5.5926 V | the recharge block's x15, e4 to oa, at the first edge |
| toggle, thin_v_max | 2.0181 V (rn) | 2.0199 V | an, at the 2000 ns edge |
| idle, device_v_max | 5.5863 V | 5.5907 V | cell B's oabi, at the 900 ns edge |

The first compact cut, with the n row's buses along the top of the strips, read 5.5922 V and 2.0211 V on the toggle bench.

## Cause
Each figure comes from an edge that is now faster, not from a new coupling.

- At the first edge an falls about 0.1 ns before a rises, so pd_oa's gate pulls oa below vss until dm_oa's gate follows. In cell A, an now carries 1.9 fF of wiring instead of 5.1 fF, and oa reaches -48 mV where it reached -42 mV. A scratch copy of the 4d83fab deck with 3.1 fF added from an to vss read -36 mV.
- At the 2000 ns edge oab rises faster and pulls an up through dm_oab, whose channel is on while an is high. On the old drawing an peaked at 2.006 V. In the first cut, the an track ran right above the oab bus and the extraction gave 0.77 fF from an to oab, against 0.43 fF before. A scratch copy of the 4d83fab deck with that capacitor removed still read 2.014 V.
- oab falls faster into cell B's kick inverter, whose output oabi now overshoots to 5.590 V instead of 5.581 V.

## Fix
The n row's buses now run 1 um down the strips, away from the an track, which took an's coupling to oab from 0.77 to 0.65 fF. Most of what is left comes from dm_oab's own gate contacts. We left the rest, because slowing the edges back would need the wiring that the redraw removed. The three rows were already open or out of reach on these nodes, and each moved by less than 5 mV.
