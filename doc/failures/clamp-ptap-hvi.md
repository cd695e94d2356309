# Thick oxide around the clamp's shared p-tap ring

## What was seen
With one p-tap ring drawn by `sky130::mvsubconn_guard_draw` around all nfets of the clamp, KLayout's DRC failed hvi.1 (width under 0.6 um) on the top side of the ring and hvi.2a (spacing under 0.7 um) between the sense and latch devices and the set and reset stack.

## Cause
Magic grows the thick-oxide marker 0.185 um around 5 V diffusion, so the helper's 0.17 um tap gets 0.54 um of it wherever no device is near enough to merge with. The nfet diffusions were aligned at the bottom, which left the short devices far below the ring's top side and put a 0.34 um notch between the 0.42 um and 2 um rows.

## Fix
The tap is widened to 0.3 um with mvpsd before the helper draws the ring, the diffusion tops are aligned 0.55 um below the ring, and the rows abut at the 0.31 um diffusion spacing. DRC is clean.
