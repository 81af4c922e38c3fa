# Drift of the band bottoms at ff with high passives

## What was run
The oscillator bench (benches/vco.py) through `signoff sim` at the four crossings and at tt, ss and ff on the design of 6fbf170, with the logic's drift guard set to 4.5% in the working copy, and hand transients of the bias, vco_ctrl, the extracted ring and its buffer for each candidate below. A hand run holds bands 0, 2, 5, 9, 12 and 15 in 20 ns segments at 0.28 and at 0.67 vdd, at -40 and at 125 C, and gives each band's drift as f(125 C) / f(-40 C) - 1. The bench's drift_pct takes the tops of every band and the bottoms of the bands that the search takes, over the points that a pair can use, so the hand figures below are quoted for those bands.

## What was seen
On the design of 6fbf170 the bench gives these drifts in percent (g = 4.5%):

| | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| drift_low_pct | -1.64 | 0.84 | -3.20 | 0.84 | -1.33 | -1.90 | -0.93 |
| drift_high_pct | 3.62 | 3.35 | 3.01 | 3.35 | 2.63 | 3.06 | 7.40 |

At ff_high_rc the used bottoms (bands 2 to 6) drift +5.4 to +7.4% and the used tops -0.9 to +1.7%. At ss and slow_cold the tops drift up to +3.3% and at ff down to -3.2%, so the two CI corners already use 6.5 of the 7 points that a 3.5% bound leaves.

| Attempt | Change | Hand runs, drift of the used points | Result |
|---|---|---|---|
| 1 | V-I resistor a third xhigh_po (+3.2% from -40 to 125 C instead of +8.1%), share resistor a quarter n-diffusion (+11.9%) | ff_high_rc bottoms +3.4 to +6.3%, tops -1.0 to +2.3% | bottoms moved 1.7 points, too little |
| 2 | the same, stronger (+2.0% and +14.4%) | ff_high_rc bottoms +1.8 to +4.6%; ss_low_rc bottoms -5.1 to -4.6% | the share's swing still follows 1/R, so ss_low_rc overshoots |
| 3 | V-I device a third as wide | ff_high_rc bottoms +2.6 to +5.6%; ss_low_rc bottoms -6.0 to -2.8%, span 1.401 | same, and the span is lost |
| 4 | share poly 1.35 times longer and a triode NMOS of 0.6 by 2 um from ca to vss | ff_high_rc bottoms +1.1 to +3.9%, tops -3.2 to 0%; ss_low_rc -2.2 to +2.4% | the NMOS part of the swing does not follow the poly sheet |
| 5 | attempt 4 with the V-I resistor 6% higher, for the gain at ff_high_rc | ff tops -3.6 to -4.5% (bands 5 to 9) | ff overshoots |
| 6 | attempt 5 with a third xhigh_po in the V-I resistor | slow_cold tops +3.6 and +4.1% (bands 9 and 12) | tilted too far |
| 7 | attempt 5 with a quarter xhigh_po (+5.0%) | bench: drift 3.21% at ff and 3.25% at slow_cold, but at slow_cold band 1 tops out at 838 MHz, the search takes band 0 for 800 MHz and K_vco is 604 MHz/V | the share's lower level costs the band plan at ss |

Attempts 1 to 6 are hand runs, attempt 7 is the oscillator bench at slow_cold and ff. Each hand run takes 6 of the 16 bands, so its figures are a guide to the bench, not a substitute.

## Cause
A poly resistor's share falls by an amount that scales as 1/R, so at high R it is about a quarter smaller than at low R, while the ring's own speed-up when hot does not depend on the resistor. At ff and 1.89 V the ring's low-current points also speed up more than its high-current points, so the bottoms need more of the share than the tops. A triode NMOS beside the poly gives a part of the swing that does not follow the sheet and grows at ff and high supply, which is where it is needed, but it also grows at ff with low resistors, where the tops already sit near -3.5%.

## Fix
The share keeps the triode NMOS of attempt 4 beside a poly 1.25 times its old length, the V-I resistor is 1.93 kOhm at 27 C with a quarter of it xhigh_po (+4.9% from -40 to 125 C), and the share's switch Mse is half as wide again, for the headroom at ss (failure note vco-ctrl-output-headroom). The oscillator bench with g = 4.5% in the working copy of the logic gives:

| | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| drift_pct | 2.24 | 2.88 | 3.45 | 2.89 | 1.72 | 3.47 | 2.12 |
| drift_low_pct | -2.24 | -1.55 | -3.45 | -1.53 | -1.72 | -3.47 | -2.04 |
| drift_high_pct | 0.54 | 2.88 | 0.05 | 2.89 | 0.69 | 2.62 | 2.12 |
| K_vco (MHz/V) | 486.4 | 486.8 | 478.1 | 515.6 | 498.9 | 427.0 | 532.8 |
| band for 800 MHz | 3 | 1 | 6 | 1 | 4 | 3 | 2 |
| search_margin_temp (MHz) | 66.0 | 46.1 | 35.4 | 46.2 | 56.2 | 21.5 | 55.7 |

Every column comes from the committed design (bd47d55).

The drift is at most 3.5% at every corner and crossing, with about 0.05 points to spare at ff (tops of bands 7 to 9) and at ss_low_rc (bottoms of bands 3 and 4). K_vco at ff_high_rc stays above 520 MHz/V, and a V-I resistor 6% higher to bring it down cost band 1 at slow_cold (attempt 7). At slow_cold band 1 tops out at 862.3 MHz (125 C) and 862.8 MHz (-40 C), above the 856.25 MHz reach of 750/800 MHz at g = 4.5% but below the 868.75 MHz at g = 6.5%, so the design needs the smaller guard to keep band 1 for 800 MHz at ss.

With the logic's guard left at 6.5% the same design was run at ss, slow_cold and ss_low_rc (bd47d55). At ss and slow_cold band 1 misses the 868.75 MHz reach, the search takes band 0 for 800 MHz, and K_vco is 581.9 and 528.2 MHz/V, above the 520 MHz/V row. At ss_low_rc the bottom check of the searched bands keeps 15.3 MHz at the worse end (search_margin_temp), where the design before missed it by 5.6 MHz, and the drift over the points that a pair can use at g = 6.5% is 3.82%. The design must therefore go in together with g = 4.5% in the logic, not before it.

## Taken back
The design of this note was taken back (commit b8dc046), because its share settled in a wrong state in the agreement bench's whole deck (failure note vco-drift-share-state). The figures above are those of the design while it stood.
