# Pump bench: a secant search from 0 and 30 ps runs away

## What was run
A first cut of the faster pump bench at tt on the schematic, with no mismatch. Each held run was six reference cycles long with a 100 ps step limit, and `option trtol=1` was set in the control block (which did not take effect, see below). The search took the integral charge of the last two cycles at offsets of 0 and 30 ps (fb leading) and then made two secant steps.

## What was seen
| Offset (ps) | Charge over two cycles (fC) |
|---|---|
| 0 | -2.94 |
| +30 | -3.22 |
| -316 | +9.82 |
| -55.6 | +3.56 |

The slope between 0 and +30 ps is about a tenth of the slope on the ref-leading side, so the first secant step went to -316 ps. The second step stopped 149 ps short of the null, and the bench failed its convergence check. The run took 112 CPU seconds against about 9 minutes for the bisection bench.

## Cause
Two causes. The charge per cycle is not a straight line through the null, and a secant started away from the null extrapolates far past it. The flat stretch near zero offset was mostly a step error, because the tight truncation tolerance had not been applied (the note Pump bench: trtol set in the control block is lost at reset).

## Fix
The search keeps a bracket around the null. It starts from the 400 ps bracket of the bisection bench and moves by false position with the Illinois change, and the result is interpolated across the last bracket as before. The tolerance is now set on an `.option` line.
