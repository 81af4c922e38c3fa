# Lock bench: the run at ff passes signoff's 30-minute time-out

## What was run
The lock bench of commit 2b1a379 at ff with the extracted ring, by `signoff sim` on this 8-core machine at a load of about 8, then its hold deck and its operating points alone with ngspice's `rusage`, and then the changed bench at tt, ss and ff.

## What was seen
| Run of 2b1a379 at ff | CPU (s) | Time points | Note |
|---|---|---|---|
| tuning, 18 points | 122 | about 2,100 each | every band's top, then the chosen band's curve |
| probe, 130 ns | 270 | 5,755 | operating point failed, transient operating point |
| settling run, 80 cycles | 169 | 25,535 | |
| hold run, 294 ns | 510 | 13,049 | operating point failed, transient operating point |
| whole bench | 1071 | | 18.4 minutes of wall time |

The hold run was not stuck. It is the costliest deck (every block on transistors at a 25 ps step, about 30 ms a point at ff), and CI's load stretches it and the 16 minutes before it past the 30 minutes. In both transistor decks dynamic gmin stepping, true gmin stepping and source stepping failed (a singular matrix at xpll.xota.ps or xpll.rp3), and ngspice fell back to its transient operating point. That cost 44 to 68 CPU seconds a deck at ff.

## Cause
The operating point of the whole deck at ff is marginal, and each of these tipped it over:
- the band bank's node between a switched-off capacitor and its switch, held only by leakage (the singular matrix at rp3);
- the `.ic` on vint, vbuf and vc, on top of the switches that already held vint and vbuf;
- the switch that held vbuf against the OTA's output (a deck with vbuf 0.8 mV from vint failed, and the same deck without that switch converged in 9 s).

With all three removed, Newton with the ring on converged in 3 to 4 s in seven decks at tt, ss and ff, but failed in an eighth with vint 1.3 mV away. With the ring on its stages sit at their balanced point, and ngspice's fallback, a transient operating point of 10 us, then runs the ring for all of it, which is why two decks ran for minutes. With the ring off the same fallback settles in about 30 s.

The rest of the time went to runs that the bench did not need: 16 band tops where the search reads four or five, a 130 ns probe whose frequency settles by 30 ns, and 70 ns of open loop before the hold run's first closed edge.

A cut of the hold run with the ring-on start missed lock_hold_correction at ss (0.945). Its tuning runs measured band 1's bottom from 20 to 40 ns, while it was still rising (423 to 554 MHz over 25 to 40 ns), so the fitted slope was about twice the ring's. The settled vint put the transistor ring at 804 MHz, and the loop spent the hold run pulling it in.

## Fix
- The transistor decks shunt every node by 1 TOhm (`option rshunt`), hold only vint at its preset by a switch and leave vbuf to the OTA, solve their operating point with the ring off and go from a failed Newton straight to the transient operating point (`optran 1 0 0 100n 10u 0`), since gmin and source stepping fail there at ff and cost about 20 s. The ring is enabled at 1 ns.
- The tuning follows the search itself: four or five tops in its order, the chosen band's bottom and its midpoint, six points in all, each read from 40 to 60 ns.
- The probe runs 60 ns and measures from 32 ns.
- The hold run stops at its first fb edge after 44 ns that has another before it, and closes the loop one measured fb period later.

The figures and CPU split of the changed bench at each corner are in the first loop's run-time table.
