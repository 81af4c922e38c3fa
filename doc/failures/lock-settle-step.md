# Lock bench: the settling run's offsets jump in 50 to 100 ps steps

## What was run
The first settling run at tt and ss, with the behavioural oscillator's fb edge a tanh of gain 100 (about 70 ps) and a 100 ps step limit.

## What was seen
The offset stalled for three or four cycles and then jumped by up to 100 ps. The drift over the last ten cycles was 4.2 ps at tt and 25 ps at ss, against 0.5 and 2.3 ps in the 90-cycle run on transistors.

| Step limit | trtol | Points | CPU (s), six to eight runs side by side | drift_ps at tt |
|---|---|---|---|---|
| 100 ps | 7 | 18,772 | 150 | 4.18, jumping |
| 50 ps | 7 | 34,778 | 251 | 15.1, jumping |
| 25 ps | 7 | 68,030 | 581 | 0.84, smooth |
| 100 ps | 1 | 24,477 | 275 | 0.66, smooth |

## Cause
Nothing in the behavioural source cuts the step at its edge, and the PFD's flip-flops switch in a few tens of picoseconds. With the default truncation tolerance a step of 50 to 100 ps passes over an edge, so each pump pulse ends on the time grid, and the proportional kick moves in steps of the grid.

## Fix
`option trtol=1` with the 100 ps limit in the settling run. It follows the 25 ps run within 3 ps over the whole transient, at half its CPU time.
