# OTA: adaptive tail at B = 4 delivers only 142 uA

## What was run
The stable class-AB version had a 40 uA tail, B = 4, a boost gain of 0.75 and Cc of 1 pF. The OTA bench was run at tt, and the output-current cells were checked alone at ss (1.71 V, 125 C).

## What was seen
| Figure | tt | ss |
|---|---|---|
| Sourced at 0.28 of vdd (uA) | 143 | 138 |
| Sunk at 0.28 of vdd (uA) | 141 | 133 |
| Supply power (mW) | 0.32 | |

The bandwidth (214 MHz), offset (1.5 mV) and power rows were met at tt.

## Cause
At the bottom of the input range only the P pair works. The 0.15 um PMOS reach a gm/ID of 15 at tt and 11.5 at ss, so 100 mV across the inputs steers only 58 % (tt) and 48 % (ss) of the tail. The output current is about B times the tail times that fraction, and the boost gain of 0.75 raised the tail only to about 60 uA.

## Fix
B was raised to 6 and the boost gain to 0.9 (18/5 times the quarter copy). The power was kept in budget by trimming the fixed branches: 4 uA instead of 10 uA in the tail reference, 2 uA for each cascode bias and 3 uA in the vref divider. The extra output transconductance moved the crossover up, so Cc went from 1 pF to 2 pF to keep 60 degrees of margin. The result is 235 and 233 uA at tt, 191 and 185 uA at ss, and 0.36 mW at tt.
