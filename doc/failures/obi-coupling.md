# Dummy gates coupled onto cell A's outputs

## What was seen
With the recharge stacks no longer drawing on the floating node, the schematic of cell A settled 15 mV below VDDH at ff_hot after its switch opened, and the extracted cell 140 to 170 mV below VDDH at every corner. At the PD edge of the toggle bench at ff_hot, obbi, the output of the inverter that drives the oab dummy, rose 0.18 V above VDDH, which set device_voltage at 5.676 V.

## Cause
The kick dummies were drawn in the bottom row, 15 um below their inverters, so obi and obbi ran on metal3 down the whole cell beside the output spines of oa and oab. The extraction gave 1.58 fF from oa to obi and 0.92 fF from oab to obbi (`signoff extract signoff/wooshift_cell_a.toml wooshift_cell_a`). obi falls 5.5 V just as the switch opens, which took about 0.2 V off oa, and oab rising 5.4 V in 1 ns at the PD edge pushed obbi past VDDH.

## Fix
The dummies now sit in their own row right under the inverters, and the bottom row holds only the pull-down dummies. The couplings fell to 0.74 fF (oa to obi) and 0.45 fF (oab to obbi), with obi and obbi each 2.7 fF of wiring in all. On the toggle bench at ff_hot, extracted, obi now peaks 77 mV and obbi 64 mV above VDDH. The worst device of that run is cell B's oabi at 5.587 V, whose inverter is not changed.

## Check at a 0.02 ns step
The toggle bench at ff_hot was run once with its time step cut from 0.1 ns to 0.02 ns, on the layout of commit 0544f53 with every block extracted (`signoff sim signoff/wooshift.toml toggle --corner ff_hot` kept its run folder, and a copy of its `run.sp` with `tran 0.02n 2700n` was run with ngspice in a scratch folder). obbi then peaks 79 mV above VDDH and obi 79 mV, against 71 and 63 mV at the deck's 0.1 ns step. The worst device is the same at both steps, the recharge block's x15 at the first input edge: 5.595 V at 0.02 ns against 5.589 V at 0.1 ns. The 1.8 V limit reads 2.044 V against 2.018 V, and the high node step 0.088 V against 0.082 V. The deck's step therefore reads these figures 6 to 26 mV low at ff_hot; the kick inverter outputs stay below the recharge block's x15.
