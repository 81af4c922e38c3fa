# cp_ramp: CPU of the code sweep on the bias block

## What was run
Unless said otherwise, every figure below is CPU seconds (user and system) of `signoff sim` with the
bench's ten mismatch samples, `-j 1`, schematic, with other benches running on the machine (load 6 to 10 on 8 cores), so
they carry the usual spread of a loaded run. Iteration counts come from a copy of the bench's ff deck
run by hand with `rusage`, which does not depend on the load.

- The binary pump of commit 5a6673c at ff, nominal and two samples only.
- The pump with seven segments of 32 units (commit 6c22c5b), at ff and slow_cold without KLU, at
  every corner but ff_high_rc with `.option klu`, and at ff_high_rc without it (commit d1db584).
- The nominal ff deck with the binary pump, seven segments and three segments of 64 units.
- The pump with three segments of 64 units (commit 06997d9), at every corner and at tt with 30 samples.
- The pump with seven segments again (commit ea67d20), at tt with 30 samples.

## What was seen
| Pump | Deck | Newton iterations, both sweeps | Analysis CPU (s) |
|---|---|---|---|
| binary | ff nominal | 10192 | 7.9 |
| seven segments | ff nominal | 16164 | 20.4 |
| three segments | ff nominal | 13300 | 11.2 |

| Pump | Solver | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|
| binary | sparse | | | 36 for nominal and two samples | | | | |
| seven segments | sparse | | | 309 | 302 | | | 244 |
| seven segments | KLU | 311 | 286 | 367 | 366 | 254 | 248 | |
| three segments | sparse | 152 | 191 | 180 | 203 | 192 | 160 | 145 |

At tt with 30 samples of seed 30 and `-j 2`, the seven-segment pump (commit ea67d20) took 791 s for
its 31 runs and the three-segment pump 500 s, 25.5 and 16.1 s a run.

With the bias block of commit 5a6673c, the gmin stepping at every sweep point that the failure note on the
ramp pump bench on the bias block reports at ff did not come back: the binary pump's ff runs started
dynamic gmin stepping twice each, and the seven-segment pump's ff runs 0 to 38 times.

KLU gave the same currents as the default solver to 2 fA on one sample deck, and the same printed
figures at ff and slow_cold, but a whole run took about a fifth more CPU, so it was dropped.
`.option itl2=200` left the iteration count of the seven-segment ff sample 2 deck exactly unchanged and
was not kept.

## Cause
The cost of the sweep is set by the device count of the three pump copies, since every point is a
Newton solve of all of them. The seven-segment decoder added 44 devices to each copy and raised both
the iteration count and the cost of an iteration. Three segments need 14 devices.

## Fix
None that holds. Three segments of 64 units brought every corner to 145 to 203 s, but fell once in 30
samples at tt (failure note on the falling MSB step), so the pump keeps seven segments and the bench
takes 244 to 367 s a corner with its samples on a loaded machine, against the 200 s aimed at and under
the 600 s allowed. What is left:
- a decoder with fewer devices than the 44 of each copy, which was not tried;
- fewer copies in the deck, which would change the bench's coverage of vint and was not done.
