# Compensating the ring current over temperature

## What was run
Hand runs in a working folder outside the project: the bias, a candidate vco_ctrl, the ring and the ring buffer, at tt (1.8 V), ss (1.71 V, high resistors and capacitors) and ff (1.89 V, low), each at -40 C and 125 C, bands 0 and 15 at vc = 0.28, 0.47 and 0.67 vdd, 80 ns transients with 20 ps steps. The first candidates ran the ring of the schematic with its old wire loads, the later ones the ring extracted from layout/ring.py. DC sweeps of vco_ctrl alone into vring held at 1.0 or 1.2 V gave its current at each temperature. The drift is f(125 C) / f(-40 C) - 1 at fixed vc.

## What was seen
| Candidate | Change against the previous one | Worst drift | Where |
|---|---|---|---|
| first loop | fixed share of 4 ib, V-I converter | +62% | ss, band 15, 0.28 vdd |
| 1 | 2 ib replaced by Vgs/R of an nfet fed by a PMOS copy of ib | no effect | the PMOS copy sat in triode (1 V threshold at -40 C), so Mc1 got 0.7 uA |
| 2 | lvt Mc1, own lvt PMOS mirror for the share | +42% | the lvt mirror at L = 0.5 um gave 8 uA of slope instead of 90 |
| 3 | share through the V-I mirror, MOS resistor (nfet, gate at en) | +17% (+10% after retuning) | ss under-compensated, ff over: the MOS resistor is 30% stronger at ff than at ss |
| 4 | poly resistor | +6.8%, spans 1.37 to 1.45 | fixed share too large for the band span |
| 5 | poly resistor, less a PMOS copy of ib, for span | +12% | ff, band 15, 0.28 vdd: the V-I device conducts near threshold at ff only |
| 6 | standing current in the V-I device | not finished | the sink fell into triode at 0.28 vdd |
| 7 | lvt output mirror, for V-I headroom | +19% | output conductance of the lvt mirror when hot; spans did not rise |
| chosen | candidate 4 with a 7.6 kOhm V-I resistor (was 10.5) | -7.0% | ff, band 0, 0.67 vdd (1.6 GHz, outside the band plan) |

## Cause
At a fixed current the ring's frequency rises when hot, and the rise acts like a current offset of about 110 uA that barely depends on process or on the current. The first loop's V-I converter added 35 to 45 uA of its own as the lvt threshold fell, and the fixed share from the bias was flat. Within any one compensation the heavily loaded bands at low current still drift up and the fast bands at high current drift down, by about plus and minus 4%.

## Fix
The fixed share is now Vgs/R of a weakly inverted lvt device across a poly resistor, mirrored 10 to 1 with the V-I current, and it falls by about 110 uA when hot at every corner. The V-I resistor went from 10.5 to 7.6 kOhm to keep the band span near 1.45 to 1.55 with the larger share. The drift bench measures the result on every band.
