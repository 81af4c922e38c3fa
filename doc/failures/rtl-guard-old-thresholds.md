# Logic: the search's thresholds at g = 6.5% against cases at g = 4.5%

## What was run
The drift guard went from 6.5% to 4.5% (G_PERMILLE 65 to 45) because the 6.5% guard needs a band span of 1.47 at a step of 1.05 for 400/450 MHz, and band 11 at ss_low_rc and -40 °C spans 1.439 (oscillator and layout notes, Band plan with the guard). The logic bench (python3 rtl/cocotb/run.py logic) of commit a07e200, with the near-reach tops moved to 847.5, 857.5 and 867.5 MHz and the new case narrow_bands, was run twice in copies of the tree:
- as committed, with the logic and the bench both at G_PERMILLE = 45
- with the logic built at G_PERMILLE = 65, the old thresholds, and the bench's expected bands at 45 (CLODRA_G_PERMILLE), by a one-line change to the build parameter in the copy only

## What was seen
At 45 the bench gave failures = 0, checks = 1112, reset_unknowns = 0 (112 CPU s). With the logic at 65 it gave failures = 34 out of the same 1112 checks.

| Case | Misses at 65 | What the old logic did |
|---|---|---|
| narrow_bands | 4 | 800 to 500 MHz closed in band 9, where the rule at 4.5% takes band 10; 500 to 400 MHz ended in no_band with the output off, where the rule takes band 12 |
| search_near_reach | 29 | no_band at every tap phase for a top of 857.5 MHz (band 4, band 8 and band 0 layouts), and at one or two phases for 867.5 MHz, since its reach is 139 counts (868.75 MHz) against 137 (856.25 MHz) |
| manual_band_busy | 1 | locked at 800 MHz in band 1, where the rule at 4.5% takes band 2 |
| band_thresholds, every other case | 0 | |

band_thresholds does not tell the two guards apart, because it checks only that the band taken holds its pair with spare. Where the old logic passes over a band, it takes the neighbour 40 MHz faster, which holds the pair as well.

The model bench (`signoff sim signoff/clodra.toml model`, extracted ring with the schematics of the other blocks, commit a07e200, logic at 45) met every row at the three corners with no harness failure.

| Figure | tt | ss | ff |
|---|---|---|---|
| cold_start (us) | 4.515 | 4.635 | 4.675 |
| band_change (ppm), worst move | 0.7 (450 to 400) | 13.6 (800 to 600) | 0.0 (750 to 600) |
| ramp_error, 750 to 800 MHz (%) | 0.394 | 0.380 | 0.386 |
| worst ramp of the other pairs (%) | 0.681 (400/450) | 0.684 (400/450) | 0.750 (400/450) |
| bands closed | 3 to 10, 12 | 1 to 5, 7 | 6 to 11, 13, 15 |
| CPU of the bench (s, as timed, load about 9 on 8 cores) | 234 | 145 | 240 |

## Cause
The old logic's reach and bottom limit sit one to three counts beyond those of the new guard (139 and 109 against 137 and 112 for 750/800, 80 and 57 against 78 and 58 for 400/450). A band between the two reaches is passed over for a faster one, whose bottom then fails or which the rule at 4.5% does not take.

## Fix
G_PERMILLE is 45 in the logic, the search and the cocotb top, the figure runs build the logic at the guard of their parameters, and the pytest case test_logic_guard_holds_the_narrow_cold_bands fails while the logic's parameter is 65. The row vco_drift_band is tightened to 3.5%, since g must be the worst drift plus 1%. The oscillator bench at the new guard is in the failure note rtl-guard-drift-row.

## Taken back
The guard of 4.5% and these cases were taken back (commit b8dc046) with the current source design that they need (failure note vco-drift-share-state). The logic and its cases are again at g = 6.5%.
