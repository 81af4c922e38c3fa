# Ring too slow at twice the minimum length

## What was run
The ring with main devices at L = 0.3 um (lvt NMOS 3 to 12 um wide, PMOS twice as wide), fed 0.5 to 1 mA into vring with a current source, band 0.

## What was seen
Band 0 reached 617 to 940 MHz at 1 mA with vring at 1.55 to 1.58 V. Widening the devices lowered vring but also the frequency (742 MHz with 12/24 devices), and at 1.56 V vring the output mirror of vco_ctrl ran out of headroom.

## Cause
At twice the minimum length the drive per unit of gate capacitance is about half, and the kit PMOS threshold near 1 V leaves little voltage for it. The ring needs about 1.1 GHz in band 0 at tt, so that the slow corner and extraction still reach 825 MHz.

## Fix
The main inverters and keepers use L = 0.15 um (lvt NMOS 4 um, PMOS 8 um). Band 0 now tops at 1.12 GHz at tt with about 0.85 mA, and vring stays near 1.1 to 1.3 V. Flicker noise of these devices has to be covered by the ring's noise estimate.
