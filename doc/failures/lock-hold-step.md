# Lock bench: a longer time step in the hold run

## What was run
The hold deck that the lock bench of commit 6fbf170 wrote at tt (extracted ring, schematic of the rest) was run twice by hand on this 8-core machine at a load of 8 to 10, once as written with a 25 ps step limit and once with 35 ps. Both ran without signoff's ngspice start-up file, so their figures differ slightly from a `signoff sim` run of the same commit. The figures were taken from each run's data with the bench's own functions and the settling run's static offset.

## What was seen
| Step limit | Time points | CPU (s) | hold_start_ps | hold_residual | power_mw | f_out_mhz |
|---|---|---|---|---|---|---|
| 25 ps | 11,241 | 175 | 298.0 | 0.178 | 5.551 | 801.3 |
| 35 ps | 8,416 | 183 | 293.5 | 0.002 | 5.560 | 801.2 |

## Cause
The step is not what sets the hold run's cost. With fewer points the solver took more iterations a point, and the load on the machine moved between the two runs. hold_residual is the offset after four cycles over the starting step, and with the offset near zero after four cycles a few picoseconds of phase in the ring move it a long way.

## Fix
The hold run keeps its 25 ps limit. Its cost was cut by closing the loop earlier (see Lock bench: the run at ff passes signoff's 30-minute time-out and the first loop's run-time table).
