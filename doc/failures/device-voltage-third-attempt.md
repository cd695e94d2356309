# Device voltage at ff_hot, third attempt

This is the third recorded attempt at the device_voltage row, after the switch kick and the recharge shifter kick. At ff_hot VDDH is 5.5 V, so every millivolt that a node goes above VDDH or below vss is over the limit. All figures below come from the toggle bench on the schematic netlists, run one corner at a time with `signoff sim ... toggle --schematic`. The node excursions were read from scratch copies of the same ff_hot deck that keep their waveforms.

## What was seen
With the series switches at the supply side, the mid nodes of cell A stayed within 32 mV of VDDH, and the worst device at ff_hot was the r shifter's pull-up (rh at -184 mV, 1500.4 ns, 5.684 V). The pd set path that landed next makes clamp_n fall much faster, and from then on the worst device was the buffer's first stage (n1 at -216 mV, 2002.0 ns, 5.715 V). The sources at ff_hot, worst device first:

| Source | Node | Before | After | Worst device after |
|---|---|---|---|---|
| buffer first stage, PD asserted | n1 | -216 mV | -218 mV | 5.716 V |
| dummy-driving inverters of cells A and B | obi, obbi, oabi, oai | +123 to +165 mV | +88 to +187 mV | 5.687 V |
| cell B mid nodes on a recharge pulse | mid_ob, mid_obb | +90 mV | +79 mV | 5.586 V |
| buffer stages | x1, x2, x3 | 15 to 50 mV | 15 to 52 mV | 5.558 V |
| obb below vss as b rises | obb | -57 mV | -54 mV | 5.560 V |
| clamp reset stack (clamp not changed) | reset_mid | -44 mV | -44 mV | 5.541 V |
| r shifter outputs | rh, rhn | -184 mV, -150 mV | -32 mV, -33 mV | 5.533 V |
| cell A node released by the input | oa, oab | -101 mV, -107 mV | -2 mV, -5 mV | below 5.52 V |
| recharge node e1 with the clamp set | e1 | +79 mV | +79 mV | 5.521 V |

The dummy-gate figures move by tens of millivolts from run to run because they depend on where the simulator's time points fall (see below).

## Cause
- r shifter. At each rch edge the input that turns off releases its output while the other output is still falling. That falling edge reaches the released output through the pull-up overlap and the channel of the turning-on pfet, and nothing holds it at vss.
- oa and oab. At ff_hot, an falls only about 0.1 ns after a rises, so the pull-down on oa turns off before oab has dropped far enough to turn the pull-up on. Its channel charge lands on a floating node. The 1.2 um dummy gated by a injects its charge while that pull-down is still on, so most of it was lost.
- Dummy-driving inverters. Each output is a node of about 2 fF driven by a minimum inverter. When the cell output under the dummy swings 5.5 V, the dummy's overlap kicks this node outside the rails. The node is also much faster than the bench's 0.1 ns step, and with trapezoidal integration it rings after each edge. With `method=gear` on a scratch copy the peaks fell from 165 mV to 50 mV.
- Buffer n1. The clamp forces oa low, so Xn1a is off and n1 floats while clamp_n falls. The last part of the clamp_n edge, below threshold, couples straight onto n1.
- Cell B mid nodes. On the low side of cell B both the switch and the pull-up are off, so the mid node floats. After the switch above oa opens, the dummy and leakage pull oa about 0.5 V below VDDH, the switch above obb conducts below threshold and brings mid_obb back to VDDH, and the next recharge pulse lifts oa and pushes mid_obb up through the switch gate overlap.
- Buffer stages. The input edge of each stage reaches its output through the gate overlap before the stage responds.

## Fix
- The r shifter got two cross-coupled nfets (Xrh_k and Xrhn_k, 1/0.5 um). Each holds its output at vss until the other output has fallen. This took rh and rhn from -184 and -150 mV to -33 mV, and Xen (the enable gated by rhn) from 5.650 to 5.533 V. At 0.42 um they left -43 mV.
- The charge dummies of cell A (Xdm_oa, Xdm_oab) went from 1.2 to 4.8 um. The larger load on a and an delays the pull-down's release, and the dummy's charge now covers it. oa and oab stay within 5 mV of vss. At 2.4 um the dip was 55 mV, and at 3.6 um it was 40 mV. The rising delay at ss_hot grew by 0.16 ns.

Cell B and the buffer are unchanged, and the R DRIVERS section of the delay block was not touched. Here is the figure at each corner before (the pd set path commit) and after:

| Corner | Before | After | missed_half_periods |
|---|---|---|---|
| tt | 5.288 V | 5.287 V | 0 |
| ss_cold | 4.808 V | 4.808 V | 0 |
| ss_hot | 4.729 V | 4.732 V | 0 |
| ff_hot | 5.715 V | 5.716 V | 0 |

The worst device at ff_hot is still Xn1a of the buffer, 5.716 V from x1 to n1 at 2002.1 ns.

| Other row | Corner | Before | After |
|---|---|---|---|
| delay_rise, delay_fall | ss_cold | not run | 2.25 ns, 2.10 ns |
| delay_rise, delay_fall | ss_hot | 2.34 ns, 2.17 ns | 2.49 ns, 2.29 ns |
| energy_cells | tt | 2.38 pJ | 2.60 pJ |
| idle_droop, idle_vddh_current | ff_hot | not run | 67 mV, 0.55 uA |

## What remains and why
We tried the following fixes and did not keep them:
- Buffer n1. With the clamp_n device next to x1, n1 no longer floated, but x1's swing coupled through that device onto clamp_n, which rose 139 mV above VDDH. The clamp latch then read 5.64 V. A small nfet from n1 to vss gated by x1 removed the dip (with the 2 um inverters below, the ff_hot worst then read 5.579 V), but it fights Xp1b while the clamp sets with oa still high. It was not run on the powerdown bench, so it was left out. A holder gated by clamp needs a new buffer port and a change to the top netlist.
- Dummy-driving inverters. At 2 um for both devices the peaks fell to 30 to 45 mV, but the crow-bar current of four wide inverters on vddhc raised energy_cells at tt from 2.38 to 5.44 pJ, leaving 0.56 pJ of margin. At 1 um oabi still rang 108 mV above VDDH. Long devices (0.42/2 um) were worse (+600 mV) because their own gate charge feeds the input edge through. The real cure is a dummy gate node that is not stiff at the bench's time step, or a dummy timed from the switch gate without an inverter. Both change the device list of cells A and B.
- Cell B mid nodes. They need oa and oab to stay within 0.1 V of VDDH after their switch opens, as the architecture requires. That means retuning the switch-kick dummies (Xdk) for the supply-side switch, which is the next step.
- Buffer stages, obb, e1 and the clamp. These are 20 to 55 mV above the limit. Slower buffer edges cost delay. The clamp's own nodes were left alone.

## After this note
- The buffer's n1 is now tied to x1 by a small pfet gated by clamp_n while the clamp is set, which removed the n1 source (schematic, ff_hot).
- The decks integrate with Gear (doc/failures/trapezoidal-ringing.md). The toggle bench then read 5.586 V at ff_hot on the schematic.
- With cells A and B extracted, the CI run reads 5.676 V at ff_hot, with cell A's kick inverter output obbi 0.18 V above VDDH at the PD edge. This is the best figure on the netlists that sign-off simulates, and the row stays open.
