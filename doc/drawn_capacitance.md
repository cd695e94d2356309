# Capacitance added by drawing cells A and B

Once drawn, cells A and B took 4.32 pJ of VDDH per input cycle at tt, 25 MHz, where their schematics had taken 2.62 pJ (energy bench of the CI run of 26ac41f). The extra charge comes from the wiring of the switching nets and from junction area that the extraction gives to the shorted dummies. The figures below were read from `build/extracted/wooshift_cell_a.spice` and `build/extracted/wooshift_cell_b.spice`, written by `signoff extract` from the layout of commit aa70f55, which first carried this note (cell B has since gained its input keepers, which add 1.0 fF of wiring to each of ob and obb and 1.3 fF to each of b and bn in the extracted cell of the CI run of 1727fe0: doc/failures/vddl-collapse-input-dip.md), by adding up the capacitors and the ad, as, pd and ps of every device on each net and comparing them with the schematic. Energy is counted as C times VDDH squared, 25 fJ for each fF at 5 V, for a net that is charged once per cycle.

## Wiring

Each net's figure includes its coupling to the other nets of the cell, so a coupling between two switching nets appears under both.

| Net | Cell A (fF) | Cell B (fF) | Energy per cycle at 5 V (pJ) |
|---|---|---|---|
| oa | 8.23 | 2.84 | 0.28 |
| oab | 7.17 | 2.84 | 0.25 |
| ob | 3.43 | 4.06 | 0.19 |
| obb | 3.58 | 4.08 | 0.19 |
| obi, obbi | 2.76, 2.64 | | 0.14 |
| oai, oabi | | 3.58, 3.58 | 0.18 |
| mid nodes | 1.50, 3.32 | 1.24, 1.25 | at most 0.18 |

The wiring of the switching nets adds up to about 56 fF, or at most 1.4 pJ per cycle. The inter-block wires of the top netlist (4 fF on each of oa, oab, ob and obb) were already in the schematic figure.

## Junction area

The drawn diffusion of every device is the size that the schematic gives. The extraction, however, gives the whole diffusion area and perimeter of a node once more to the second terminal of a dummy whose source and drain are both on that node. This adds the following to what is simulated, though nothing more is drawn:

| Net | n-diffusion (um2) | p-diffusion (um2) | Perimeter (um) | Capacitance at 0 V (fF) |
|---|---|---|---|---|
| oa, oab (each) | 3.49 to 5.58, 3.36 to 5.34 | 0.68 to 1.24 | 16 (n), 5 (p) | about 4.1 |
| ob, obb (each) | | 0.53 to 0.95 | 4 | about 0.7 |

At 5 V of reverse bias this is about half, so it costs at most 0.25 pJ per cycle. It is the 6.97 against 4.27 um2 of drain area on oa and oab that was seen before. We left it, since it makes the simulated cells slower and hungrier than the drawn ones, never the other way.

## What was mended

- The kick dummies of cell A were drawn 15 um below their inverters, so obi and obbi ran beside the oa and oab spines. They now sit right under the inverters, which took oa's coupling to obi from 1.58 to 0.74 fF and oab's to obbi from 0.92 to 0.45 fF (see failures/obi-coupling.md). With the recharge change of failures/high-node-step.md, the energy bench reads 4.17 pJ at tt (`signoff sim signoff/wooshift.toml energy --corner tt`, cells A, B and the buffer extracted).
- Not mended: every device of cells A and B still has a guard ring of its own, which sets the length of every route. Sharing rings and diffusion is the next step for both cells.
