# Capacitance of the drawn blocks

Every block is now drawn compact: the devices of one type and one body share a well and a ring, series devices share diffusion where their nets allow (the switch and pull-up of each half of cells A and B meet on one strip, the weak stacks of the recharge block are one diffusion each, and the clamp's sense pull-up is a 12 by 2 array of two-finger devices on one poly net), and long rows are folded so that each stage sits beside the one it drives. Before the redraw every device of cells A and B had a ring of its own, and the front end, clamp and recharge block were long single rows.

The figures below come from the extracted netlists that `signoff extract` writes. "Before" is the layout of cc55a51, "after" the layout of 99a42f9, both read with `make wiring` (`python3 -m measure.wiring`), which adds up the capacitors of a block, and those on each net. A coupling between two nets counts under both, and each block's total equals the wiring figure that `signoff run` reports for it. The areas are the bounding boxes that `signoff run` reports for each block.

## Area and wiring

| Block | Area before (um2) | Area after (um2) | Wiring before (fF) | Wiring after (fF) |
|---|---|---|---|---|
| cell A | 460.2 | 139.4 | 53.5 | 26.8 |
| cell B | 241.4 | 98.6 | 41.1 | 21.7 |
| front end | 621.5 | 296.9 | 145.1 | 82.9 |
| buffer | 169.5 | 169.5 | 39.4 | 39.4 |
| recharge block | 231.3 | 138.0 | 69.3 | 36.4 |
| clamp | 341.7 | 215.3 | 88.1 | 68.2 |
| all six | 2065.6 | 1057.7 | 436.5 | 275.4 |

Cells A and B together take 238.0 um2 against the target of 420 um2, and the six blocks 1057.7 um2 against 1200 um2. The buffer was already drawn this way and was not changed.

## Switching nets

| Block | Net | Before (fF) | After (fF) |
|---|---|---|---|
| cell A | oa, oab | 8.23, 7.17 | 4.01, 3.99 |
| | ob, obb | 3.43, 3.58 | 2.18, 2.14 |
| | obi, obbi | 2.76, 2.64 | 1.51, 1.58 |
| | mid_oa, mid_oab | 1.50, 3.32 | 0.47, 1.85 |
| cell B | ob, obb | 5.07, 5.09 | 3.62, 3.53 |
| | oai, oabi | 4.25, 4.26 | 2.00, 2.00 |
| | b, bn | 2.01, 2.01 | 0.94, 0.94 |
| | mid_ob, mid_obb | 1.24, 1.24 | 1.13, 1.13 |
| front end | ingn, q, qn | 9.06, 8.41, 8.71 | 4.10, 4.91, 6.41 |
| | a, an | 6.90, 1.91 | 1.77, 1.54 |
| | b, bn | 7.28, 1.71 | 3.64, 1.32 |
| | s1, s2, s3 | 5.43, 10.73, 4.49 | 3.11, 4.96, 2.51 |
| | bdone, holdn, pdn | 11.88, 16.81, 8.16 | 4.35, 9.10, 4.27 |
| recharge block | oa, oab | 6.61, 4.54 | 1.21, 1.23 |
| | rh, rhn | 11.53, 9.28 | 5.94, 6.02 |
| clamp | clamp, clamp_n | 7.30, 10.56 | 6.69, 8.73 |
| | sense, present | 14.14, 4.60 | 11.52, 3.92 |

Cell B's mid nodes keep about the same figure because each now carries a 2 fF MIM capacitor, whose plate wiring is counted here (failures/cell-b-mid-node-float.md).

## Front end wiring

The front end carries 82.9 fF, against the target of 60 fF. The target is missed for two reasons:

- About 19 fF of the figure lies between vddl and vss, most of it the junction of the n-wells of the four bands, which the extraction counts as capacitance to the substrate. The thin devices share tap lines under the rails rather than rings, and a ring side in every channel would cost about 40 um2.
- clamp grew from 5.0 to 7.8 fF, because it runs from the level-down pfets at the top right, in a 5 V well of their own, to the input holders h_a and h_b in the third band.

Without the supply pair the signal nets add up to about 64 fF, against 121 fF before.

## What the redraw moved

The lighter wiring makes every edge faster, which moved the figures below. "Before" is the CI run of 1727fe0 and "after" the CI run of 6050f48, both on a clean clone with every block extracted.

| Figure | Before | After |
|---|---|---|
| Energy of cells A and B per cycle, tt, 25 MHz (energy_cells) | 4.69 pJ | 3.79 pJ |
| Delay, rising and falling, VDDL 1.5 V, ss_hot | 4.19 and 3.68 ns | 3.49 and 3.07 ns |
| Delay, rising, typical | 2.60 ns | 2.19 ns |
| Front end, in to a or an, ss_cold (its own row) | 1.34 ns | 1.08 ns |
| Errors at VDDL 1.2 V, typical (function_1v2) | 87 | 81 |
| Cell A's high node after an edge (high_node_step) | 61 mV at ff_hot | 7.3 mV at ss_cold |
| Idle droop at ff_hot (idle_droop) | 0.171 V | 0.127 V |
| Idle VDDH current at ff_hot | 1.29 uA | 1.42 uA |
| Largest voltage across a device, toggle bench, ff_hot | 5.589 V | 5.592 V |
| Largest voltage across a device, power-down bench, ff_hot | 5.590 V | 5.597 V |
| Largest voltage across a 1.8 V device, toggle bench, ff_hot | 2.018 V | 2.026 V |

The idle VDDH current rose mostly because the recharge block's larger plates on rh and rhn are charged at every recharge pulse. The model's block runs at tt put a pulse at 2.77 pJ of VDDH, against 2.14 pJ before, and the clamp's static current at 0.78 uA, against 0.66 uA (`model/wooshift_params_tt.txt`), so the model's VDDH energy per input cycle at 10 kHz and tt rose from 633 to 767 pJ (`doc/model_records.md`). The errors at 1.2 V read 3 on the compact blocks before the front end's pull-downs were lengthened, and the count jumps by tens with any change of timing (failures/front-end-driver-skew.md).

Some of the speed had to be taken back where a node that floats between edges was kicked further, each with its note in `doc/failures/`:

- The recharge block's MIM plates on rh and rhn went from 1.5 x 1.5 um to 3 x 2.5 um, to slow the edges that lift the released node at the end of a pulse (compact-recharge-edge-rate.md).
- Cell B's mid nodes each got a 2 fF MIM capacitor (cell-b-mid-node-float.md).
- The front end's pull-downs on b and bn went from 0.5 to 1 um long, and the one on a to 0.84/0.25 um, so that a falling cell input still comes after the rising one (front-end-driver-skew.md).
- In cell A, f_oab stands apart from the obb inverter, whose gate it had coupled to clamp_n (cell-a-clamp-n-coupling.md).

## Junction area

The drawn diffusion of every device is what the generator draws for the schematic's size, with shared strips counted once. The extraction gives the whole diffusion area and perimeter of a node once more to the second terminal of a dummy whose source and drain are both on that node. This adds junction capacitance that is simulated but not drawn, on oa and oab (the charge dummies of cell A, now two fingers of 2.4 um each) and on ob, obb, e4 and f4 (the kick dummies). We left it, since it makes the simulated blocks slower and hungrier than the drawn ones, never the other way.
