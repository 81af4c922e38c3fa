# Current source without xhigh_po: the 4.5% guard

## What was run
The oscillator bench (`signoff sim`, extracted ring, schematic of the rest) on the mended current
source of the failure note vco-xhigh-po-string (drift design share, V-I resistor all high_po, Mvt tie),
with the logic's guard at 4.5% (G_PERMILLE = 45) and vco_drift_band at 3.5%, at tt, ss, ff and the four
crossings. Three variants of the share and the V-I resistor were then run in copies of the tree at ff,
where the drift missed most, and at the corners each one moved. The figures at g = 6.5% were taken from
the same simulated points (points.csv of each run) with the bench's own drift_figures.

## What was seen
Mended design, one run a corner:

| Corner | vco_drift_band (%) | bottoms, tops (%) | vco_search_margin_temp, g = 4.5% (MHz) | the same at g = 6.5% (MHz) | K_vco (MHz/V) |
|---|---|---|---|---|---|
| tt | 3.12 | -3.12, +0.49 | 66.1 | 42.4 | 491.8 |
| ss | 2.04 | -1.56, +2.04 | 46.0 | 39.7 | 487.9 |
| ff | 4.58 | -4.58, -0.16 | 36.0 | 29.8 | 482.8 |
| slow_cold | 2.04 | -1.55, +2.04 | 46.0 | 39.8 | 527.6 |
| fast_hot | 2.56 | -2.56, +0.50 | 56.7 | 37.3 | |
| ss_low_rc | 3.64 | -3.64, +2.01 | 31.2 | 15.0 | |
| ff_high_rc | 3.01 | -3.01, +2.01 | 55.8 | 49.6 | 539.1 |

Variants:

| Variant | Corner | vco_drift_band (%) | bottoms, tops (%) | Other |
|---|---|---|---|---|
| V-I resistor 4% longer, triode NMOS 0.45 um wide | ff | 4.03 | -4.03, +1.10 | |
| the same | ss_low_rc | 2.67 | -2.67, +2.17 | |
| the same | slow_cold | 2.66 | -0.40, +2.66 | 800 MHz in band 0 at 610 MHz/V |
| triode NMOS at half its conductance (0.42 by 2.8 um) | ff | 3.41 | -3.28, +3.41 | |
| the same | tt | 4.36 | -1.66, +4.36 | |
| the same | ss | 3.60 | +0.46, +3.60 | 560 MHz/V |
| the same | ff_high_rc | 6.61 | -1.10, +6.61 | |
| no triode NMOS (0.42 by 8 um) | ff | 5.78 | -2.34, +5.78 | |
| share poly 10% longer | ff | 4.00 | -4.00, +1.21 | |

## Cause
Without the xhigh_po quarter the V-I resistor rises about 8% from -40 to 125 C, so the converter's
current no longer rises in proportion to itself and the share over-corrects the band bottoms, most at
ff. The triode NMOS sets mostly the tops' drift, so trimming it moves the bottoms at ff only by
trading the tops at tt, ss and ff_high_rc. No variant holds 3.5% at every corner.

## Fix
The guard stays at 6.5% and vco_drift_band at 5.5%. With the mended design both drift rows are met
at tt, ss, ff and every crossing at that guard, among them ss_low_rc (15.0 MHz) and ff_high_rc
(3.01%), which the design before the drift work missed. The 4.5% guard needs a V-I resistor that is
flat over temperature from a part whose model holds at every operating point, and none of the kit's
resistors other than xhigh_po falls when hot.

## Taken back
The clean-clone `.ci/run` of commit 17c41b1, with this design at g = 6.5%, failed. At ss the search
took band 0 for 800 MHz, since band 1's top no longer reaches the 6.5% guard's reach there, and the
oscillator bench read vco_gain_high at 583.9 MHz/V against 520, a row that was met before. The
figures above at g = 6.5% were recomputed from points and did not include the gain at the 800 MHz
point, so the move was not seen before CI. The share went back to its design before the drift work,
with the V-I string's ties kept (commit 8862a1f), and the drift and search-margin rows at the
crossings are listed again.
