# Cell inputs dip below vss as VDDL collapses

## What was seen
On the power-down bench at ff_hot, every block extracted, each of the four VDDL collapses (1.95 V to 0 V in 100 ns) takes the low cell inputs below vss before the clamp sets, about 100 ns after VDDL reaches 0 V. With in low, a and b fell to -0.114 V at 31605.7 ns, across from obb and oab near VDDH; with in high, an and bn fell to -0.088 and -0.085 V. Once the front end's C-element was driven low while the clamp is set (`cell-b-mid-ob-vddl-ramp.md`), b's dip became the bench's worst device: 5.614 V across cell B's Xpd_obb, from its drain obb at VDDH to its gate b.

## Cause
Every low node of the VDDL domain goes below vss in the last 0.4 V of the collapse: q to -0.26 V, s1, s3 and bdone to -0.21 V, and t1 to -0.24 V. Their pull-down nfets are gated by the high nodes, which fall with VDDL, so below about 0.4 V nothing holds the low nodes, and they follow their coupling to the falling nodes: the pull-up's drain junction in the VDDL n-well, the gate overlaps, and the wiring. In the drawn front end, a ran on the channel track between t1 and t2, which gave it 2.42 fF to t1 and 1.72 fF to t2, and b ran beside bdone (0.63 fF), with 0.59 fF to d1 and 0.65 fF to s3 from the columns beside its own.

## First change: a off the t_d chain
a now runs on a track of its own below vss, next to the n-channel row, so its coupling to t1 fell to 0.35 fF and to t2 below 0.1 fF. On the power-down bench at ff_hot, extracted, a now dips to -0.085 V at worst, and an to -0.088 V and bn to -0.085 V (scratch run, `signoff sim signoff/wooshift.toml powerdown --corner ff_hot`, on the layout of 0544f53). b still dips to -0.115 V, and the bench reads 5.615 V on Xpd_obb. The front end grew from 583.2 to 621.5 um2 with the added track and the bdone column, and its wiring from 136 to 145 fF.

b's dip is set by its neighbouring columns rather than by its track: 0.61 fF to d1 (b is d1's gate), 0.68 fF to s3 (the gate of the bn column beside it) and 0.69 fF to bdone. Moving b as well, onto a track below vss with a between them, took b's coupling to bdone below 0.2 fF but only moved its dip to -0.109 V (5.609 V) for another 27.6 um2, and was not kept; two other orders of a, b and vss read 5.614 and 5.615 V. A scratch run on the extracted netlists of the run before, with the wiring from a to t1 and t2 and from b to bdone, d1 and s3 moved onto vss, still read -0.082 V on a, -0.084 V on b and -0.088 V on an, so wiring alone leaves a dip of about 0.085 V from the devices themselves. That is the size of the toggle bench's overshoot (5.590 V), which puts the power-down bench within a few millivolts of it at best.

## Tried and not kept
- Four state keepers, 5 V nfets of 0.42/20 um from each cell input to vss gated by the opposite cell output (a by oab, b by obb, an by oa, bn by ob), on the extracted netlists at ff_hot: the keeper's gate, about 24 fF, took an to -0.52 V when the clamp forced oa low, and the bench read 5.983 V.
- A gate-grounded leakage clamp: an nfet_01v8_lvt at 125 C, ff, conducts 0.4 nA per um of width at -50 mV, and a dip is driven by about 100 nA (some 20 fF moved 0.1 V in 20 ns), so it would need some 100 um per node.

## Fix
Cell B now holds its own low input from the VDDH side. Each input has a keeper of two 0.42/0.5 um 5 V nfets in series to vss: b is held while obb is high and oai is high (oa low), bn while ob is high and oabi is high (oab low), which is the cell's own state whenever that input is low. Cell A switches first, so the inverter-gated device is off before the front end drives the input high; the output-gated device comes on only once cell B has followed, after the input is already low. The keepers never fight the front end, and they sit in the four n-channel places that cell B's rows left free, so the cell keeps its 241.4 um2.

Three arrangements were drawn and run on the power-down and toggle benches at ff_hot, extracted (scratch runs, `signoff sim signoff/wooshift.toml powerdown|toggle --corner ff_hot`, on 17b10b1 with cell B's netlist and layout script changed in the working copy):
- Upper device gated by oabi (oai for b): at the clamp's set oabi falls in about 1 ns, and the upper device's channel charge and 0.30 fF of gate wiring beside bn took bn to -0.133 V (5.634 V on Xpd_ob).
- Gated by oa and ob (oab and obb for b), with oa and oab brought across the cell: the inputs held (bn -0.058 V, bench 5.590 V), but the crossings doubled the wiring on oa and oab in cell B and coupled them 0.87 fF to each other, and cell A's high node step rose from 82 to 105 mV against its 0.1 V row.
- Upper device gated by the output, carried up the output spine beside the inverter spine: oabi took 1.36 fF from ob and rose 0.12 V above VDDH at cell B's edges (toggle bench 5.623 V).

The kept arrangement puts the output-gated device at the input, in the row of the kick dummies, where its gate meets the output spine, and the inverter-gated device at vss, in the row of the switches, where its gate meets the inverter spine. On the power-down bench at ff_hot, extracted, b stays within 8 mV of vss and bn within 75 mV (at the clamp's set; scratch run on the layout of 73d2589), and the bench's worst device is the recharge block's x15 at an input edge, 5.590 V, the overshoot of the toggle bench (the same in the CI run of 1727fe0). The toggle bench reads 5.589 V as before, and cell A's high node step falls from 82 to 61 mV (CI run of 1727fe0), because b and bn now rise a little later. Cell B's own flip delay rose from 1.06 to 1.23 ns at ss_hot (at most 2 ns, same run). The first drawing of this arrangement failed DRC: the input's metal2 stub on the lower device came 0.10 um from the output's metal2 in the dummy row; the stub now ends at the strip's via.
