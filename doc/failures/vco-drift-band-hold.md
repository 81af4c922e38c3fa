# Band chosen at one temperature does not hold at the other

## What was run
The oscillator drift bench (bias, V-I converter, ring and ring buffer on the schematic) at each corner's process and supply, with the temperature set to -40 C and 125 C in its own decks. At one temperature it runs every band top at 0.67 vdd and takes the band that the band search would take for 800 MHz and for 400 MHz (the lowest band reaching the target plus 10 MHz plus one 6.25 MHz count). At the other temperature it measures that band at 0.28, 0.47 and 0.67 vdd, and beyond when needed, and solves for the vc that gives the target.

## What was seen
The ring runs faster hot than cold in every band, by 11 to 16% at tt, 21 to 26% at ss and 7 to 10% at ff at 0.67 vdd. A band searched hot and held cold therefore needs a higher vc, and a band searched cold and held hot needs a lower one. The vc fractions needed are:

| Case | tt (1.8 V) | ss (1.71 V) | ff (1.89 V) |
|---|---|---|---|
| 800 MHz, search -40 C, hold 125 C | 0.459 (band 1) | no band at -40 C | 0.542 (band 5) |
| 800 MHz, search 125 C, hold -40 C | 0.695 (band 2) | out of reach (band 0) | 0.724 (band 6) |
| 400 MHz, search -40 C, hold 125 C | 0.434 (band 10) | 0.398 (band 5) | 0.360 (band 15) |
| 400 MHz, search 125 C, hold -40 C | out of reach (band 13) | out of reach (band 8) | 0.510 (band 15) |

Out of reach means the band stays below the target with vc at vdd: band 13 tops at 396.7 MHz at tt, band 8 at 364.1 MHz at ss and band 0 at 780.0 MHz at ss. Above about 0.7 vdd the tuning curve flattens (V-I converter headroom), so these bands cannot be pulled up by a higher vc either. At ss, 1.71 V and -40 C no band reaches 800 MHz at all, because band 0 tops at 736 MHz at 0.67 vdd. The low side holds with margin, since no case needs less than 0.36 vdd.

## Cause
The ring current rises with temperature faster than the ring's delay grows, so the frequency of a band moves by more than the 10 MHz and one count that the band search keeps in hand. The matched pump range of 0.28 to 0.67 vdd leaves no room above the search point, since the search is made at its top.

## Fix
Not yet chosen. The row vco_drift_high fails at every corner and vco_drift_low passes at every corner. Both stay in, so that a change to the bias temperature coefficient, to the band search margin or to when the band search is repeated can be judged against them.
