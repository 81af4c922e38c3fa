# PFD: lock window spreads beyond 4 to 6 ns at ss and ff

## What was run
The PFD bench at tt, ss and ff. Each window delay is a 2 kOhm/sq poly resistor and a MIM capacitor, cleared at once on the falling edge and sensed by an inverter near vdd/2. The resistor lengths (38 um on the ref side, 31 um on the dn side) were set at tt.

## What was seen
| Corner | Lag edge (ns) | Lead edge (ns) |
|---|---|---|
| tt | 5.15 | 5.45 |
| ss | 6.95 | 7.35 |
| ff | 3.75 | 4.05 |

## Cause
The design counted on the 2 kOhm/sq poly's temperature coefficient (about -25% from 27 to 125 C in the model's card) to offset its high sheet resistance and the high MIM corner at ss. The model writes the body resistance as an explicit value, and ngspice does not apply the card's coefficients to it, so the resistance stays 15% high at ss and 15% low at ff at any temperature. With the MIM's 11%, the RC moves by +28% and -24%, and the fixed flip-flop and gate delays add to it. A 4 to 6 ns window allows about ±20%.

A trip point that falls with temperature (an lvt NMOS against a weak PMOS keeper) was tried in a hand run of the delay alone. It gave 4.8, 6.1 and 3.6 ns at tt, ss and ff, no better, because the keeper's current sets the trip in moderate inversion, where the NMOS threshold barely moves over the corners. Note also that a PMOS of L = 20 um fails the kit's ss model check (Pclm negative in bin 41), so keepers are kept at L = 8 um or less.

## Fix
A MOS gate capacitor in place of the MIM capacitor narrows the spread to 3.95 to 5.95 ns, one sweep step short at ff (see PFD: lock window corners with a gate capacitor). A current-starved delay biased in weak inversion met all three corners but was not kept, because it follows supply and temperature on their own (see PFD: weak-inversion window delay meets the corners only because they pair slow with hot). A starved delay fed from a bias current that is held over temperature would need an ib port on the pfd and a fifth output on the bias block.
