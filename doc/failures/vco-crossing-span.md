# Oscillator at the crossings: bottom check at ss, low passives and -40 C, and drift at 1.89 V

## What was run
`make crossings` (signoff run of the crossings configuration, -j 4) on commit 6f5bc11, 2026-12-21, with the extracted ring and the present vco_ctrl. The oscillator bench measured every band at 0.28 and 0.67 vdd at -40 and 125 C, with each crossing's process, supply and passives.

## What was seen
| Figure | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| smallest band span | 1.567 | 1.537 | 1.449 | 1.737 |
| drift of a usable point, -40 to 125 C (%) | 3.35 | 2.63 | 3.06 | 7.40 |
| bottom-check margin of a searched band, worse end (MHz) | 18.4 | 32.4 | -5.6 | 40.6 |

At ss_low_rc and -40 C the searched bands for 400/450 MHz (band 11) and 450/500 MHz (band 9) miss their bottom checks by 5.6 and 4.3 MHz. The logic ends such a search in no_band, so a move to either pair at that temperature would end with the output off. vco_drift_high and vco_drift_low are met at every crossing.

## Cause
- Bottom check. A band must reach the pair's top with the guard g and reach its bottom less g and 10 MHz, so with g = 6.5% and a band step of up to 1.11 the span must be about 1.46. Low resistors and ss devices give the narrowest spans of the run, 1.45 to 1.48.
- Drift. Only ff_high_rc runs at 1.89 V, and slow_cold with the same high passives drifts 3.35%, so the supply is the suspect. The cause was not traced.

## Fix
None yet. The rows vco_search_margin_temp and vco_drift_band at these crossings are on the pending list. A wider span at ss with low passives needs a larger V-I share at the band top, which costs gain at ff (vco_gain_high is already over at ff_high_rc), or a finer band step, which needs a fifth bank bit.
