# Cell B mid_ob lifted while VDDL ramps up

## What was seen
On the power-down bench at ff_hot, every block extracted, cell B's mid_ob rose to 5.644 V with ob at 0 V (5.644 V across pu_ob) late in each VDDL ramp from 0 V with the clamp set, at 1804.8 ns and 35204.9 ns. The schematic netlists give 5.675 V at 29696 ns on the same bench. This is now the worst device of the bench.

## Cause
The front end's handshake C-element comes up with q high as VDDL ramps, so the cell drivers push a and b high against the clamp-gated holders (0.42/0.5 um nfets). a climbs to 1.0 V and b to 0.83 V. With a that high, cell A's pull-down on oab conducts and oab sags to 4.57 V, which leaves cell B's switch sw_ob barely on and mid_ob at VDDH. Near VDDL 1.56 V the C-element falls, a and b go to vss, and oab returns to VDDH in about 1.5 ns. sw_ob turns off with it, pu_ob is off because obb is high, and the channel charge and overlap of sw_ob lift the floating mid_ob by 0.145 V.

## Attempt not kept
A pfet keeper from vddhc to each mid node, gated by the cell output below it (0.42/0.5 um, on only while that output is low), was tried on the schematic netlists at ff_hot. mid_ob then peaked at 5.569 V, but obb went to -0.138 V during a VDDL ramp, and the bench read 5.638 V against 5.675 V. A keeper cannot take the node back within a millivolt of VDDH during a 1.5 ns edge, and it would need cell B redrawn and the energy and delay rows rerun, so it was left out.

## Fix
The front end now drives a and b low while the clamp is set, instead of holding them against the cell drivers. holdn, low while the clamp is set, already holds ingn high; it now also holds bdone high, through a pfet in parallel with the return inverter's pull-up and an nfet in series with its pull-down (`Xbd_h`, `Xbd_s` in the front end). With both of its inputs high the C-element can only settle with q low, so a and b stay at vss through the whole VDDL ramp. On the power-down bench at ff_hot, every block extracted, a and b now stay within 1.5 mV of vss through all five ramp windows and mid_ob below VDDH, and the bench's worst device moved to cell B's Xpd_obb at a VDDL collapse (5.609 V), recorded in `vddl-collapse-input-dip.md` (scratch run of the bench at ff_hot with the redrawn front end; the same change on the extracted netlists of the run before read 5.614 V).
