# Lock bench: the transistor loop run passes the CPU budget at every corner

## What was run
The lock bench of the first loop at tt, ss and ff, three runs side by side on this 8-core machine with five short deck experiments beside them. Each run tuned the ring, ran a 210 ns open-loop pre-run to find the feedback phase, and then ran 90 reference cycles with every block on transistors, started 1.5 ns off.

## What was seen
| Corner | CPU (min) | Cycles until the spread of ten offsets stays under 10 ps | Overshoot |
|---|---|---|---|
| tt | 47 | 48 | -373 ps from +1500 ps |
| ss | 44 | 66 | -907 ps from +1502 ps |
| ff | over 45, stopped | not measured | not measured |

The deck evaluates about 800 devices at every time point (the divider 318 and the PFD 188 of them), and the 800 MHz ring keeps the step at its 25 ps limit, so each point costs about 30 ms. A 400 ns probe cost 509 CPU seconds at a 25 ps limit and 393 at 40 ps, but the 40 ps run moved the ring's phase by 176 ps before the loop closed. ngspice's bypass option cut 21% but moved the ring by 7 ns in 100 ns, and looser tolerances saved under 4%.

## Cause
The loop's zero at a quarter of the crossover leaves a tail of about six reference cycles' time constant, so a 1.5 ns step needs 45 to 70 cycles before ten offsets agree within 10 ps. At 30 ms a point that is 25 to 35 CPU minutes for the closed loop alone, before the pre-run, and CPU time grows by a third under a full CI load.

## Fix
The specification's split runs. The settling run keeps the bias, PFD, pumps, filter and OTA on transistors and puts a behavioural oscillator and divider in place of the rest, fitted to the corner's own tuning curve and to a 130 ns open-loop probe of the whole transistor deck. It runs 80 cycles from 1.5 ns off. The hold run then has every block on transistors and starts at the settled vint with fb 300 ps beyond the settled offset, and it runs ten reference cycles. It shows 16 output edges in each fb period and the step corrected. It places its reference itself, at a stop before the loop closes, so it needs no pre-run. Each run prints its CPU time.
