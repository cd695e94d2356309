# Clamp top plate reached through a corridor beside resetcap

## What was seen
The first compact drawing of the clamp (7ff5a96) put biasset in the top right corner over the stack, with its strip turned down, and brought clamp to it from a via stack on latchn2's drain over the n row, up a 7.8 um metal4 corridor between resetcap's top plate and resetcap's strip. `signoff extract signoff/wooshift.toml wooshift_clamp` gave clamp 7.66 fF of wiring, more than the 7.30 fF of the drawing it replaced, with 0.60 fF to reset_mid (0.09 fF before) and 3.63 fF to vss. The set row read 1.904 ns at ss_hot and the power-down bench at ff_hot 5.5937 V (device_voltage_powerdown).

## Cause
The corridor ran 0.4 um from resetcap's top plate over its full height and over resetcap's vss bottom plate. clamp picked up both, and reset_mid is the node that a falling clamp pushes below vss at a reset.

## Fix
biasset moved up by 1.74 um, with its strip on top, which opens 4 um between the capm of resetcap and that of biasset. clamp's via stack now stands there, straight above latchp1's gate, and reaches biasset's top plate on 1.9 um of metal4. clamp carries 6.69 fF (0.07 fF to reset_mid, 3.06 fF to vss), the set reads 1.903 ns at ss_hot, and the power-down bench at ff_hot 5.5934 V (2727ddb, see clamp-redraw-present-edge.md for the remaining 3.6 mV).
