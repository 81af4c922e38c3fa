# Pump bench: a 1 ps convergence check fails on charge noise

## What was run
The pump bench with six-cycle held runs, five false-position steps and a check that the interpolated null lies within 1 ps of the last run, at tt sample 2 under `signoff sim`.

## What was seen
| Run | Offset (ps) | Charge over two cycles (fC) |
|---|---|---|
| 5 | +0.70 | +0.0915 |
| 6 | +1.97 | +0.0985 |
| 7 | +4.26 | -0.0939 |

The charge did not fall between 0.70 and 1.97 ps, so the last bracket (1.97 to 4.26 ps) put the null at +3.14 ps, 1.11 ps from the last run, and the bench failed. The bisection bench had put this sample's null at +2.76 ps.

## Cause
The charge over two cycles carries about 0.1 fC of step noise against a slope of about 0.07 fC/ps, so the null is resolved to about 1.5 ps. A 1 ps check is tighter than the measurement.

## Fix
The check allows 3 ps, about the width of the bisection bench's last bracket.
