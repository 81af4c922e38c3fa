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

The hold run was not stuck. It is the costliest deck (every block on transistors at a 25 ps step, about 30 ms a point at ff), and CI's load stretches it and the 16 minutes before it past the 30 minutes. In both transistor decks dynamic gmin stepping, true gmin stepping and source stepping failed (a singular matrix at xpll.xota.ps or xpll.rp3), and ngspice fell back to its transient operating point. That cost 44 to 68 CPU seconds a deck at ff. Two later decks fell back to it as well, and were stopped after 11 and 13 minutes, the probe still in its transient operating point.

## Cause
The operating point of the whole deck at ff is marginal, and four things each tipped it over:
- the band bank's node between a switched-off capacitor and its switch, held only by leakage (the singular matrix at rp3);
- ring_en low at the operating point, where the ring's stages latch;
- the `.ic` on vint, vbuf and vc, on top of the switches that already held vint and vbuf;
- the switch that held vbuf against the OTA's output (a deck with vbuf 0.8 mV from vint failed, and the same deck without that switch converged in 9 s).

The rest of the time went to runs that the bench did not need: 16 band tops where the search reads four or five, a 130 ns probe whose frequency settles by 20 ns, and 70 ns of open loop before the hold run's first closed edge.

A first cut of the hold run then missed lock_hold_correction at ss (0.945). Its tuning runs started the ring from off, and band 1's bottom at ss was still rising 30 ns later (423 to 554 MHz over 25 to 40 ns), so the fitted slope was about twice the ring's. The settled vint put the transistor ring at 804 MHz, and the loop spent the hold run pulling it in.

## Fix
- Every deck of the bench has a 1 TOhm shunt on every node (`option rshunt`), solves its operating point with the ring on, and then holds ring_en low from 0.2 to 1 ns so that the start device starts the ring. Only vint is held at its preset, by a switch, and the OTA sets vbuf. Dynamic gmin stepping converges in 3 to 4 s in the tt, ss and ff decks tried.
- The tuning follows the search itself: four or five tops in its order, the chosen band's bottom and its midpoint, six points in all, each from a ring that has settled.
- The probe runs 56 ns and measures from 28 ns.
- The hold run stops at its first fb edge after 36 ns and closes the loop one measured fb period later, so it runs 260 to 280 ns.

The figures and CPU split of the changed bench at each corner are in the first loop's run-time table.
