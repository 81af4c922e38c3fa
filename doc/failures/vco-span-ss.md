# Band span short at the slow corner

## What was run
The oscillator bench at ss (1.71 V, 125 C) with a fixed share of 50 uA (500 uA at the ring) and the V-I converter over about 10.5 kOhm.

## What was seen
Every band spanned 1.345 to 1.36, below the 1.4 row, while tt gave 1.50 and ff 1.69. Widening the output mirror by half moved the worst span only to 1.352.

## Cause
The tuning range of vc scales with the supply, the poly resistor is at its high corner, and the ring's frequency rises more slowly with current when hot. The V-I share at the top of the range was only 303 uA against 500 uA fixed.

## Fix
The fixed share was cut to 40 uA (400 uA at the ring), so the fixed current is about 55% of the ring current at the band top at ss. The worst span is now 1.45 at ss and 1.63 at tt. The cost is gain at the fast corner, 537 MHz/V at ff against the 520 MHz/V budget row, which stays open.
