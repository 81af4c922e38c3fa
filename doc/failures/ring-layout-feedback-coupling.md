# Feedback of the drawn ring on two adjacent met3 tracks

## What was run
`signoff run signoff/ring.toml` on the first clean layout, whose feedback from stage 3 to stage 0 ran back on two met3 tracks 0.4 um apart along the vss rail. The wiring of each output is the sum of every capacitor on that net in the extracted netlist (Magic, capacitance only).

## What was seen
p3 and n3 carried 21.6 fF of wiring against 14.7 to 15.4 fF on the other outputs, and 4.9 fF of it lay between p3 and n3 themselves. Because p3 and n3 swing in opposite directions, that coupling counts about twice in the delay of stage 3.

| Feedback route | p3, n3 (fF) | other outputs (fF) | p3 to n3 (fF) | Bank ratio tt / ss / ff |
|---|---|---|---|---|
| met3, adjacent tracks along the vss rail | 21.6 | 14.7 to 15.4 | 4.9 | 3.019 / 3.252 / 2.764 |
| met4, one track over the NMOS of each half | 19.0 | 14.5 to 15.2 | 3.1 | 3.063 / 3.298 / 2.807 |

## Cause
The two return tracks ran side by side for the whole width of the row, over the densest metal of the block.

## Fix
Each return now runs on met4, p3 over the NMOS of the p half and n3 over the NMOS of the n half, about 2.2 um apart. The 4.4 fF that p3 and n3 still carry over the other outputs is the length of the return, which a row of four stages can't avoid. Folding the row (stage order 0, 3, 1, 2) would share that length among all outputs, but was not tried.
