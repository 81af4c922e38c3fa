# deck_op: the slowest band's operating point crawls at ff_high_rc

## What was run
`make crossings CROSSINGS_JOBS=6` on commit 2fdba28 (started 01:44 UTC) with the first form of the deck_op bench,
which solved the whole deck's operating point (ring off) in band 0 at 0.67 vdd, band 8 at 0.47 vdd and
band 15 at 0.28 vdd, each with `op` after the lock bench's optran line.

## What was seen

| Crossing | band 0 (CPU s) | band 8 (CPU s) | band 15 (CPU s) |
|---|---|---|---|
| slow_cold | 13 | 9 | 13 |
| fast_hot | 263 | 281 | 275 |
| ss_low_rc | 55 | 59 | 56 |
| ff_high_rc | about 25 (wall) | about 19 (wall) | stopped after 25 minutes |

The same band 15 deck with a 2 ps transient in place of `op` also sat in its transient operating
point for over two minutes before it was stopped. Every point that finished had every node of the current
source within the rails and drew 0.53 to 0.92 mA.

## Cause
Not traced. The transient operating point of the whole deck at ff with band 15's switches all on and
vint at 0.28 vdd crawls, as Newton on the whole deck did in the agreement bench at ff (failure note
lock-op-resistor-order).

## Fix
The bench keeps band 0 at 0.67 vdd and band 8 at 0.47 vdd. The lock and agreement benches check the
operating points that they use at tt, ss and ff in CI.
