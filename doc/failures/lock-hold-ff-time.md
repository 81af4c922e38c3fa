# Lock bench: the run at ff passes signoff's 30-minute time-out

## What was run
The lock bench of commit 2b1a379 at ff with the extracted ring, by `signoff sim` on this 8-core machine at a load of about 8, then its hold deck and operating points alone with ngspice's `rusage`.

## What was seen
| Run | CPU (s) | Time points | Note |
|---|---|---|---|
| tuning, 18 points | 122 | 2,100 each | every band's top, then the chosen band's curve |
| probe, 130 ns | 270 | 5,755 | operating point failed, transient operating point |
| settling run, 80 cycles | 169 | 25,535 | |
| hold run, 294 ns | 510 | 13,049 | operating point failed, transient operating point |
| whole bench | 1071 | | 18.4 minutes of wall time |

The hold run was not stuck. It is the costliest deck (every block on transistors at a 25 ps step, about 30 ms a point at ff), and CI's load stretches it and the 16 minutes before it past the 30 minutes. In both transistor decks gmin stepping, true gmin stepping and source stepping failed (a singular matrix at xpll.xota.ps) and ngspice fell back to its transient operating point, which cost 44 to 68 CPU seconds a deck at ff. A hold deck cut to three cycles spent 68 of its 254 s there.

## Cause
Two things stopped the operating point at ff, each on its own:
- ring_en low at the operating point, where the ring's stages latch (an `op` of the deck with the ring off and no `.ic` failed too);
- the `.ic` on vint, vbuf and vc, on top of the switches that already hold vint and vbuf at their presets (the same deck with the ring on converged by dynamic gmin stepping in about 5 s without the `.ic`, and fell to source stepping with it).

The rest of the time went to runs that the bench did not need: 16 band tops where the search reads four or five, a 130 ns probe whose frequency settles by 20 ns, and 70 ns of open loop before the hold run's first closed edge.

## Fix
- The transistor decks solve their operating point with the ring on and without `.ic`, then hold ring_en low from 0.2 to 1 ns so that the start device starts the ring. The ring now runs from about 3 ns, and dynamic gmin stepping converges at every corner.
- The tuning follows the search itself: four or five tops in its order, the chosen band's bottom and its midpoint, six points in all.
- The probe runs 56 ns and measures from 28 ns.
- The hold run stops at its first fb edge after 36 ns and closes the loop one fb period later, so it runs 260 to 280 ns.

The whole bench then took 501 CPU seconds at tt and 752 at ff before the `.ic` was dropped; the figures after it are in the first loop's run-time table.
