# V-I converter starved by the mirror diode

## What was run
The oscillator bench at tt with the first vco_ctrl: output mirror diode PMOS 6/0.5 (ten copies at the output), lvt V-I device 10/0.5 over about 16 kOhm, fixed share 40 uA from ib.

## What was seen
The ring current rose only from 394 uA to 590 uA over vc 0.28 to 0.67 vdd and each band spanned about 1.38:1, below the 1.4 row. A DC sweep showed the summing node at 0.45 to 0.53 V, so the lvt device entered triode above vc of about 1.0 V.

## Cause
The kit PMOS has a threshold near 1 V, so a narrow diode needs about 1.3 V of source-gate voltage and leaves little room below it for the degenerated lvt device.

## Fix
The diode was widened to two 20/0.5 devices and the output to twenty, the lvt device to 20/0.5, and the resistor cut to about 10.5 kOhm. The summing node now sits at 0.65 to 0.72 V and the current is linear in vc. With a 50 uA fixed share every band spanned 1.50 to 1.54 at tt (the fixed share was cut later, see the note on the band span at the slow corner).
