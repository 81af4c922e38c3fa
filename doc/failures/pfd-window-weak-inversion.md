# PFD: weak-inversion window delay meets the corners only because they pair slow with hot

## What was run
The PFD bench at tt, ss and ff with a window delay whose ramp node is precharged to vdd and discharged by an NMOS (W = 16 um, L = 1 um) with its gate at a third of vdd, set by a ratio of two 2 kOhm/sq poly resistors and held by a 0.8 pF MIM capacitor. In weak inversion the current rises with temperature while the slow process and the low supply lower it, and at this bias the two nearly cancel on the sign-off corners. The two lines were sized by their MIM capacitors (2.1 um on the ref side, 1.45 um on the dn side). The delay cell alone was then run in hand decks at the crossings of the ranges.

## What was seen
| Corner | Lag edge (ns) | Lead edge (ns) |
|---|---|---|
| tt | 5.45 | 5.55 |
| ss | 4.55 | 5.15 |
| ff | 5.05 | 4.95 |

Every other PFD row held (reset 199 to 272 ps, no pol, lwin or en errors, 0.057 to 0.066 mW). The delay cell alone, with the bias divider, took:

| Case | Delay (ns) |
|---|---|
| tt, 27 C, 1.8 V | 8.3 |
| tt, 27 C, 1.71 V | 13.9 |
| tt, -40 C, 1.8 V | 22.2 |
| tt, 125 C, 1.8 V | 3.7 |
| ff, 125 C, 1.71 V | 4.0 |
| ss, -40 C, 1.71 V | above 40 |

The ramp bias also moved by ±15 mV within each cycle through the ramp device's gate overlap, which shifts the delay by about 1.7% a millivolt.

## Cause
The cancellation depends on the sign-off corners putting the slow process with 125 C and the fast one with -40 C. A weak-inversion current changes by about a factor of two for every 20 mV of gate drive, so a 5% supply step at tt alone lengthens the delay by 68%, and the temperature alone moves it by a factor of six.

## Fix
Not used. The window delay keeps a resistor and a capacitor, whose spread does not depend on temperature or supply in the kit's models (see PFD: lock window corners with a gate capacitor).
