# PFD: lock window too wide on both sides

## What was run
The PFD bench at tt, with both window delays (ref and dn) built from a 200 kOhm, 2 kOhm/sq poly resistor and a 32 fF MIM capacitor.

## What was seen
The walking-offset sweep found the lag edge at 6.75 ns and no lead edge up to 7.5 ns (limit 4 to 6 ns).

## Cause
The resistor was sized from RC ln 2 alone. The lag edge is also shortened by the time from fb to the fall of up (a flip-flop and a reset), and the lead edge is lengthened by the time from fb to the rise of dn (a flip-flop and a buffer), so the two sides differ by about 1 ns.

## Fix
The ref line is 38 um long and the dn line 31 um, which gives 5.15 ns on lag and 5.45 ns on lead at tt.
