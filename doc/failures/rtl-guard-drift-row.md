# Guard at 4.5%: vco_drift_band misses 3.5% at tt

## What was run
The oscillator bench (benches/vco.py, extracted ring with the schematics of the other blocks) on commit 126f585, with G_PERMILLE = 45 and the row vco_drift_band tightened from 5.5 to 3.5%: `signoff sim signoff/clodra.toml vco` at tt, ss and ff and `signoff sim crossings/crossings.toml vco` at the four crossings, one at a time. The drift figures were also recomputed at g = 6.5% from the same simulated points (points.csv of each run) with the bench's own drift_figures.

## What was seen

| Corner | vco_drift_band (%), g = 4.5% | same points, g = 6.5% | vco_search_margin_temp (MHz), g = 4.5% | same points, g = 6.5% | Bench CPU (s) |
|---|---|---|---|---|---|
| tt | 3.621 (missed) | 3.422 | 49.35 | 43.10 | 153 |
| ss | 3.348 | 3.349 | 34.87 | 18.41 | 123 |
| ff | 3.203 | 3.203 | 20.36 | 14.11 | 151 |
| slow_cold | 3.353 | 3.352 | 34.86 | 18.42 | 158 |
| fast_hot | 2.630 | 2.632 | 38.68 | 32.43 | 144 |
| ss_low_rc | 3.063 | 3.064 | 17.20 | -5.58 | 124 |
| ff_high_rc | 7.396 (missed) | 7.395 | 46.83 | 40.58 | 163 |

The figures at g = 6.5% match those of the clean-clone CI run of commit d8a6aa7 at tt, ss and ff and of the crossings run of commit 6f5bc11, so the simulated points did not change. The new guard clears vco_search_margin_temp at ss_low_rc (band 12 for 400/450 and band 10 for 450/500), and every other oscillator row that was met stays met (vco_power, which signoff sim printed as 3.23 mW at ff, is judged at tt only). vco_gain_high at ff_high_rc (543.4 MHz/V) still misses, as before.

## Cause
The drift row reads the bottoms at 0.28 vdd of the bands that the search takes, and at g = 4.5% the search at tt takes band 8 for 500/550 in place of band 7. Band 8's bottom moves from 363.9 MHz at -40 °C to 377.1 MHz at 125 °C (+3.62%), and it lies above the lowest bottom limit of 362.5 MHz, so it counts. The bottoms of bands 6 to 15 rise by 3.1 to 4.9% from -40 to 125 °C at tt, while the tops fall by up to 3.9%, so the present current source does not hold a band within 3.5% over temperature at its 0.28 vdd end. At ff_high_rc the 7.4% drift is the known fault of that crossing (failure note vco-crossing-span).

## Fix
Not fixed here. The row needs the current source redesigned for at most 3.5% of drift at every corner and crossing. Until then vco_drift_band misses at tt by 0.12% on the present circuit. The searched bands still hold 400 and 800 MHz at the other end of the range at tt (vc from 0.455 to 0.576 vdd after the heat-up or cool-down).

## Taken back
The guard of 4.5% and the 3.5% row were taken back (commit b8dc046), because the current source design that the smaller guard needs settled in a wrong state in the agreement bench (failure note vco-drift-share-state). The logic is again at g = 6.5%.
