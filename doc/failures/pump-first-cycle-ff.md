# Pump bench: short held runs are not settled at ff or under mismatch

## What was run
The faster pump bench on the schematic with held runs two and then three reference cycles long, `.option trtol=1` and a 100 ps step limit, at tt, ss, ff and mismatch samples 1 to 3 at tt. The held run was then repeated for six cycles at fixed offsets with the charge of each cycle printed, at ff outside signoff and at tt and samples 1 and 2 under `signoff sim`.

## What was seen
| Run | Null, bisection bench (ps) | Null, 2-cycle runs (ps) | Null, 3-cycle runs (ps) |
|---|---|---|---|
| tt | -18.02 | -23.22 | -23.54 |
| ss | -29.46 | -29.94 | -30.34 |
| ff | -11.78 | -57.34 | -13.79 |
| tt sample 1 | -17.55 | not run | -22.65 |
| tt sample 2 | +2.76 | not run | -45.74 |
| tt sample 3 | -21.31 | not run | -52.01 |

Charge of each cycle (fC):

| Run | Offset | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 4 | Cycle 5 | Cycle 6 |
|---|---|---|---|---|---|---|---|
| ff | -12 ps | -2.414 | -0.086 | -0.087 | -0.109 | -0.119 | -0.105 |
| ff | -57 ps | -1.075 | +1.241 | +1.238 | +1.228 | +1.219 | +1.206 |
| tt sample 1 | -20 ps | -1.777 | -0.136 | -0.090 | -0.096 | -0.101 | -0.104 |
| tt sample 2 | -20 ps | +27.56 | -1.798 | +0.505 | +0.655 | +0.654 | +0.644 |
| tt sample 2 | +5 ps | +27.29 | -2.572 | -0.274 | -0.070 | -0.073 | -0.084 |

From cycles 4 and 5, sample 2 has its null near +2.6 ps, as the bisection bench found.

## Cause
The held run starts from the operating point with the pumps idle. At ff and under mismatch the first pump pulses move the replica and dump nodes, and sample 2 needs three cycles to settle. At tt and ss without mismatch the first cycle is already within a few hundredths of a femtocoulomb of the later ones, which hid the problem there.

## Fix
Held runs of six cycles with the charge taken over the fifth and sixth, the same window as the bisection bench.
