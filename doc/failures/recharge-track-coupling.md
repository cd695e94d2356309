# Recharge layout pulls the floating node down at the end of a pulse

## What was seen
In the first drawn recharge block the restore row was met (5.7 to 11.2 ns), but a scratch copy of benches/recharge.sp that also read v(oa) after the pulse showed oa falling to 0.25 V below VDDH 5 ns after the pulse ended (ss_hot, 4.25 V at 115 ns, still 48 mV low at 149 ns). At tt it fell to 4.72 V. The schematic settles 16 to 18 mV above VDDH at both corners.

## Cause
The oa route (metal2, from sel_oab's gate to the oa strip) ran the full width of the block 0.22 um from the rh track that feeds the dummy gates and the n-channel pair. The extracted netlist had 2.6 fF from oa to rh. At the end of a pulse rh falls by VDDH while oa floats on about 25 fF, so that coupling alone takes a few hundred millivolts.

## Fix
- Row A was moved up 0.5 um, and a vss shield on metal2 now runs between the oa and rh tracks, tied to both limiter spines.
- The e2 metal3 route was moved over the shield, off the oa track.

oa to rh dropped to 0.27 fF and oab to rh is 0.23 fF. After the pulse oa now settles 19 to 21 mV above VDDH at every corner, as the schematic does. The extra wire load on oa stretched the restore time to 10.0 to 16.9 ns.
