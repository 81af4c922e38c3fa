# Model bench: first band-curve runs failed and ran over the CPU budget

## What was run
The model bench's block measurement at tt, under a load of about 13 on the 8 cores. The band curves ran as two decks of eight bands each. In one transient per deck, vc stepped through the five points of a band in 20 ns segments and the band code then moved on, with the frequency read over the last 10 ns of each segment from rising edges.

## What was seen
| Run | Result | CPU (s) |
|---|---|---|
| first, ring enabled at 40 ns, 25 ps steps | band 11 at 0.28 vdd read 2 edges in its window, so the bench stopped | 348 in all |
| second, ramp pump read | every ramp bit read as negative current, so the bench stopped | 310 in all |
| third, fixed as below | every block measured | 240 in all, 164 of them in the band decks |

The bias took about 50 ns to start at tt, so the ring started late and the first segments were still settling. After a full step of vc (0.85 to 0.15 vdd at a band change) the ring frequency took over 15 ns to settle, and after a step of one point about 8 ns. The slow bands run near 230 MHz at 0.28 vdd, which leaves two rising edges in 10 ns. The ramp pump's current flows on through the source that holds vint, so the up current reads positive there, unlike the ammeters of the pump deck.

## Fix
- The bias is on from the operating point in the band decks, and its start-up is measured in the preset deck instead.
- Every other band runs its vc points downwards, so a band change leaves vc where it is.
- The frequency comes from whole periods between like edges, rising and falling, over 10 ns of an 18 ns segment.
- Steps are limited to 30 ps. Against 10 ps they read within 0.3% up to 1.1 GHz, and 50 ps read up to 0.6% off 25 ps.
- The pump currents are read at the five points by operating points, not a 71-point sweep, and the PFD's reset pulse is read with the pump switches' gates as its load rather than the whole pump.

The measurement then took 159 CPU seconds at tt.
