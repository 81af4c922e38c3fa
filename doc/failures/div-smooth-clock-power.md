# Divider bench: the smooth clock reads the supply power high

## What was run
The power run of the div bench at tt on the schematic (800 MHz, N = 16, 181 ns), once with the pulse clock and once with a tanh of a sine in its place, which has the same mid-rail crossings and a similar edge but no breakpoints. Both used the default truncation tolerance and `.save` of the four vectors that the bench reads.

## What was seen
| Clock | Step limit | Points | CPU (s), with the model load | div_power_mw |
|---|---|---|---|---|
| pulse, before | period / 50 | 8640, after a 3655-point settle run | not taken apart | 0.1289 |
| pulse | period / 10 | 4924 | 55.4 | 0.1283 |
| tanh | period / 20 | 2970 | 33.5 | 0.1310 |
| tanh | period / 10 | 1644 | 31.6 | 0.1323 |
| tanh | period / 5 | 1807 | 41.9 | 0.1332 |

The count run with the tanh clock and a step limit of a twentieth of the period counted every period right at tt and gave a tap ratio of 4.0003, against 3.9998 before, with 19547 points against 63502.

## Cause
Without breakpoints the step is set by the truncation error alone, and between the clock edges it grows to a fifth or a tenth of the period. That is enough to place the edges of the count, but the supply current is integrated over steps that are too long, and the power reads 1.6 to 3% high.

## Fix
The count and sequence runs use the tanh clock with a step limit of a twentieth of the period. The power run keeps the pulse clock with a step limit of a tenth of the period, which reads 0.5% below the old run.
