# Compact front end lifted rn further above VDDL

## What was seen
The first compact drawing of the front end (a working copy on 3b89f08, not committed) read thin_v_max 2.034 V on the toggle bench at ff_hot, every block extracted, across rn_n from rn to vss at 2200.2 ns. The old drawing reads 2.018 V on the same device on the same checkout (`signoff sim signoff/wooshift.toml toggle --corner ff_hot`). The power-down bench at ff_hot read 2.064 V against 2.047 V. rn peaks as ry rises, just before rn_n pulls it down, while rn_p alone still holds it.

## Cause
The drawing put the r and rn columns side by side and ran ry's jog to rn's gate under rn's drain column. The extraction gave 0.20 fF from r to rn and 0.38 fF from ry to rn, and r rises together with ry, so both pushed rn up. A scratch run of the same deck with the 0.20 fF moved to vss read 2.022 V. The lighter drawing adds to it, because rx and ry had lost 2.0 and 0.9 fF of wiring, and ry rose in 0.11 ns (10 to 90 %) where it took 0.15 ns.

## Fix
r now sits between rx and ry, so r and rn are a column apart with ry's drain column between them. rn's drains are its right strips, so ry's jog ends at rn's gate without passing under them. The extraction gives no capacitor between r and rn and 0.26 fF from ry to rn. The toggle bench at ff_hot now reads 2.025 V on rn and the power-down bench 2.060 V at 4550.6 ns (front end of 6efea67).

This is only part of the way back. Scratch runs of the toggle deck on the netlists of 6efea67, with the 0.26 fF moved to vss or with 1 fF added from rn to vss, bring rn below the dip of a, which then sets the figure at 2.024 V (see front-end-compact-timing.md). The power-down deck on the same netlists, with 1 fF added from each of rn and a to vss, still reads 2.051 V on rn, so no capacitance was drawn for it. rn's metal3 column still overlaps the edge of ry's gate line, because rn_p's drain strip lies only 0.22 um from its gate, so the rest of that coupling stays.
