# Self-biased CTAT share ringing under the ring's ripple

## What was run
The current source bench at ff through `signoff sim`, after the share's output got its enable switch Mse, and hand transients of bias, vco_ctrl, the extracted ring and its buffer at ff (-40 C, 1.89 V), band 0, vc at 0.67 vdd, four 14 ns segments after a 45 ns start, with the share diode's current and the gate of Mc1 saved.

## What was seen
The bench found band 5 instead of band 6 for 800 MHz, because band 0 topped at 1477 MHz instead of 1532. In the hand transient the share diode's current wandered between 231 and 291 uA once the ring oscillated, and the gate of Mc1 between 0.40 and 0.48 V; without the switch the same happened from about 55 ns on. Before the ring started, the share sat at 291 uA.

## Cause
In the self-biased share Mc1 carries about a third of the share, roughly 100 uA against 10 uA in the design before, and it is 550 um wide. The loop of Mc1 and the follower Mc2 then crosses unity near 740 MHz on the 32 fF of y, above the pole that Mc1's 4.7 pF of gate forms at ca (about 140 MHz), so the ripple of vring kept it ringing.

## Fix
y now carries a 5 pF gate capacitor, and the start kick from Mpk was doubled to about 11 uA so that y still charges within a few hundred nanoseconds of the bias. In the same hand transient the ring current then holds within 0.1% over four segments (1537.4 to 1538.1 MHz), and the bench at ff takes band 6 again.

The 5 pF then slowed the start: the ring start-up bench at tt, where en rises 100 ns after the bias, read 89.3 ns from en to the third edge (32 ns before), since the kick alone needs about 400 ns to charge y. A start circuit now charges y while the bias runs and the share does not: Mkd, a copy of ib, pulls k low and Mst drives y, until the share's own copy Msn lifts k to within 0.12 V of vdd and Mst carries no current (DC runs at tt, ss and ff, -40 and 125 C). The same bench then read 12.4, 19.4 and 10.7 ns at tt, ss and ff, and 14.6, 26.0 and 6.7 ns from the latched state.
