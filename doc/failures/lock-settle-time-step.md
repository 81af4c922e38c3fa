# Lock bench: a longer time step in the settling run

## What was run
The settling deck that the lock bench of commit 6fbf170 wrote at tt (bias, PFD, pumps, filter and OTA on their schematics, behavioural oscillator and divider) was run by hand three times on this 8-core machine at a load of about 9, with step limits of 100 ps (as written), 200 ps and 400 ps. The runs used ngspice without signoff's start-up file, so their figures differ slightly from a `signoff sim` run of the same commit. The figures were taken with the bench's own functions.

## What was seen
| Step limit | Time points | CPU (s) | start_phase_ps | drift_ps | phase_error_ps | vint at the last edge (V) |
|---|---|---|---|---|---|---|
| 100 ps | 24,684 | 100 | 1402.2 | 2.85 | 22.12 | 0.99660 |
| 200 ps | 17,362 | 89 | 1398.1 | 0.91 | 21.53 | 0.99660 |
| 400 ps | 14,036 | 76 | 1399.0 | 2.30 | 22.13 | 0.99660 |

## Cause
Fewer points cost more iterations each, because the solver then meets every PFD edge from farther away, so 30% fewer points saved only 11% of the CPU. The start phase moved by 4 ps and the drift by 2 ps, which is within the run's numerical scatter but is a change of printed figures.

## Fix
The settling run keeps its 100 ps limit and its 80 cycles. The lock bench's CPU was cut in the probe and the hold run instead.
