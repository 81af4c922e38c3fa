# Start device without headroom and slow enable

## What was run
The oscillator bench deck by hand at tt, band 10, vc = 0.28 vdd, with en released at 0.5 ns. The first start-up circuit had an NMOS pulling p0 to vss and a PMOS pulling n0 to vring while en was low, and vco_ctrl pulled its mirror gate to vdd while disabled.

## What was seen
With en low the trickle held vring at 0.62 V, and p0 and n0 were both near 0 V, so stage 0 was not held apart. After en rose, the ring sat still for about 15 ns before vring began to rise.

## Cause
At 0.62 V no PMOS of the kit turns on, so the pull-up on n0 did nothing. The mirror gate carries about 2 pF of output devices, and discharging it from vdd with the 50 uA branch current took most of the delay.

## Fix
The PMOS start device and the gate pull-up were removed. The NMOS start device still holds p0 at vss while en is low, and the disabled mirror idles at its diode threshold, with both branches open, so it carries no current. The ring now starts about 9 ns after en in that case, and 25 ns after the en edge when powered up from 0 V (ring start-up bench, tt).
