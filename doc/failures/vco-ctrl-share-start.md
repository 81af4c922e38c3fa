# Self-biased CTAT share too slow to start from en

## What was run
The current source bench (benches/vco_ctrl.py) at ss, and the oscillator drift bench at ss, both through `signoff sim`, with the first self-biased share: Mc1 fed a third of the share back through Mpy, a quarter of ib (Mpk, about 2.8 uA) as the only other current into y, and the share's resistor switched by en as in the design before. A hand transient of vco_ctrl alone (vring held at 1.13 V, vc at 0.67 vdd, en rising at 0.5 ns, ss, 125 C) followed the currents.

## What was seen
The current source bench stopped with "no band reaches 868.25 MHz": the first three band segments (0 to 73 ns) read 453 uA, about the V-I share alone, and the full 774 uA only arrived after about 80 ns. In the hand transient the share diode node stayed at 1.66 V for 50 ns after en. The drift bench stopped on band 15 at -40 C ("did not oscillate", 3 edges in its window).

## Cause
When en closes the resistor, the loop of Mc1, Mc2 and Mpy starts only from the kick, and 2.8 uA charges the 0.7 pF on y (the wide Mc1's drain and Mc2's gate) slowly until the feedback through Mpy takes over.

## Fix
The share's resistor switch now has its gate at vdd, so the share runs whenever the bias does, and the kick was doubled (Mpk m = 2). With bias_en rising at 10 ns the ring current is within 0.7% of its final value 90 ns later at ss and -40 C and settled within 0.2% 20 ns after en (hand transients at tt, ss and ff, -40 and 125 C). With en low the share now flows into the ring, which its start device holds still: an operating point with en low gave vring 0.82 to 1.20 V and 355 to 582 uA at ss and ff, -40 and 125 C. That state also made the operating point of the bench's tuning deck at ff fail gmin and source stepping, so the share's output now reaches vring through a PMOS switch (Mse) that opens while en is low, as the V-I converter's does.
