# PD shortly after an input edge leaves out high

## What was seen
A scratch deck of the macro with its monitor (schematic, ss_cold, not kept) asserted PD 0.5 ns after a rising input. out rose to 4.5 V, was still there at PD + 8 ns, and fell below 0.5 V only at PD + 8.9 ns. The clamp's `clamp_n` crossed mid-rail at PD + 7.7 ns. The powerdown bench with PD at 0.5, 2 and 4 ns after each input edge read `out_pd_max_v` = 4.52 V at ss_cold on the old cells.

## Cause
The handshake C-element holds a new input until cell B has followed, so pd, which only closes the input gate, cannot stop an edge that has already entered. The cells finish the edge and return t_d later. The only other path, the clamp's pd set device, was a minimum nfet gated at 1.5 V against about 55 fF on `clamp_n`.

## Fix
- The pd set device is 2 um wide, so `clamp_n` falls within 2 ns and the buffer's gated first stage holds out low. out is below 0.2 V by PD + 4 ns at ss_cold in every case (powerdown bench, schematic).
- A fast fall of its gate left the channel charge on `clamp_n` and took it 32 mV below vss at ff_hot (5.532 V across the latch pull-up). A half-size dummy on `clamp_n` gated by pdn cancelled only part of it (19 mV), because pdn lags pd. The gate is now driven by `pds`, a front-end copy of pd with a fast rise and a fall stretched over about 2 ns, and the pd edge no longer moves `clamp_n` past the dip that the wake already makes (12 mV).
- In the same scratch deck we also tried letting pd force the C-element low. It kept out low for PD at 0.5 ns, but for PD at 2 and 4 ns, after cell A had flipped and before cell B followed, the `an` pull-down fought cell A's closed pull-up and held oa at 3.4 to 3.5 V for about 2 ns. out was below 0.5 V at PD + 4 ns either way, so the C-element is left to return once cell B has followed.
