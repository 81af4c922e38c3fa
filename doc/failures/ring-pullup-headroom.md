# Ring pull-ups and the current source's output headroom

## What was run
Hand decks (not committed) of the extracted ring of commit 7db1133 with its ring buffer, fed by a current
into vring with the 0.8 pF filter capacitor, four reference cycles read after 20 ns of each 40 ns run.
For the variants, the PMOS lines of that extraction were retyped or their finger widths scaled in the
netlist, so wiring and NMOS stayed as drawn. Corners were ss with low passives at -40 °C (the ss_low_rc
models at the cold end), ss with high passives at -40 °C, ff with high passives at -40 °C, tt at 27 °C, and
the ring bench's ff corner (1.89 V, -40 °C, low passives) at 780 uA for the bank ratio.

Each candidate that survived the hand decks was drawn in layout/ring.py and run through `signoff run
signoff/ring.toml`, then through the current source bench (`signoff sim crossings/crossings.toml vco_ctrl
--corner ss_low_rc`, with the extended headroom row of the current source bench) and the oscillator bench at
slow_cold and ff_high_rc.

## What was seen
Ring alone at ss, low passives, -40 °C, band 0 (hand decks, modified extraction):

| Pull-ups and keepers' PMOS | vring at 1000 uA (V) | Band 0 at 1000 uA (MHz) | vring at 1200 uA (V) |
|---|---|---|---|
| 8/0.15 and 4/0.15, standard (drawn) | 1.499 | 1192 | 1.572 |
| lvt at L = 0.35, same widths | 1.413 | 1032 | 1.499 |
| lvt at L = 0.35, half widths | 1.663 | 960 | 1.788 |
| lvt at L = 0.35, twice the widths | 1.257 | 925 | 1.322 |
| standard, 1.5 x widths | 1.421 | 1165 | 1.484 |
| standard, 2 x widths | 1.374 | 1106 | 1.431 |
| standard, 3 x widths | 1.316 | 977 | 1.366 |

The kit's lvt PMOS has no model below L = 0.35 um, and its longer gate loads every stage, so at the band 0
frequency of the drawn ring (1192 MHz) it needs about 1400 uA at 1.46 V or more, worse than the standard
device. In band 8 the wider standard pull-ups run 3 to 6% faster per current (lower swing into a load that
is mostly bank), and at tt the change of frequency per current was within ±2.7% in bands 4 and 8.

Ring bench bank ratio at ff, 780 uA (the ring's own row, at least 2.6):

| Attempt | Ratio at ff | Source |
|---|---|---|
| drawn ring | 2.806 | hand deck, extraction |
| 1.5 x pull-ups and keepers | 2.605 | hand deck, modified extraction |
| 2 x pull-ups and keepers | 2.444 | hand deck, modified extraction |
| 1.5 x drawn (12/0.15, 6/0.15), old bank | 2.576 | `signoff run signoff/ring.toml`, extracted |
| 1.5 x drawn, bank 7.5% larger | 2.691 (tt 2.919, ss 3.113) | `signoff run signoff/ring.toml`, extracted |
| 2 x drawn (16/0.15, 8/0.15), bank 19% larger | 2.652 (tt 2.861, ss 3.032) | `signoff run signoff/ring.toml`, extracted |

Current source and oscillator benches on the extracted ring (`signoff sim crossings/crossings.toml
vco_ctrl --corner ss_low_rc` for the margins of the output devices Mos and Mov at the band tops at 0.67
vdd, worst at -40 °C; `signoff sim crossings/crossings.toml vco --corner slow_cold` for the gain and the
guard; `signoff sim signoff/clodra.toml vco` at ss and ff for the gain at ss and the drift at ff). XRV and XRCP are the lengths of
the V-I converter's and the share's resistors, first 4.75 and 4.7 um.

| Pull-ups | XRV, XRCP (um) | Top current (uA), vring (V) | Mos, Mov (mV) | Gain at slow_cold (MHz/V), band | band_high_guard at slow_cold (MHz) | Gain at ss (MHz/V), band | Drift at ff (%) |
|---|---|---|---|---|---|---|---|
| 1.5 x | 4.75, 4.7 | 1076, 1.445 | -12, 31 | 531.2, 1 | 92.2 | | |
| 1.5 x | 5.45, 5.4 | 991, 1.418 | 28, 68 | 590.5, 0 | 29.8 | | |
| 2 x, bank 19% larger | 4.75, 4.7 | 1110, 1.406 | 23, 70 | 578.5, 0 | 7.4 | | |
| 1.5 x | 5.15, 5.9 | 974, 1.409 | 43, 69 | 629.9, 0 | 24.8 | | |
| 1.5 x | 4.95, 4.7 | | | 594.8, 0 | 82.7 | | |
| 1.5 x | 5.05, 4.5 | 1073, 1.443 | -16, 36 | 503.6, 1 | 87.9 | 491.0, 0 | 6.159 |
| 1.5 x | 4.9, 4.7 | | | | | | 5.834 |
| 1.25 x, bank 3.75% larger | 4.85, 4.7 | | | 524.6, 1 | 124.3 | | 4.841 |
| 1.25 x | 4.95, 4.7 | 1037, 1.466 | -31, 11 | 518.5, 1 | 119.5 | 534.0, 0 | 4.829 |
| 1.25 x, kept | 5.1, 4.5 | 1043, 1.468 | -38, 12 | 500.0, 1 | 122.6 | 515.9, 0 | 5.154 |

The 2 x ring also moved the band drift at slow_cold to 6.10%. The Mov figures of the two 1.25 x rows
are their worst at 125 °C, and every other margin is worst at -40 °C. With 5.15 and 5.9 um
every oscillator row at ss_low_rc was met, vco_search_margin_temp among them (32.8 MHz). Where a cell is empty that run was not
made. Before the change, the crossing run of commit 6f5bc11 gave 511 MHz/V at slow_cold and CI on commit
d8a6aa7 gave a drift of 3.20% at ff.

The slow_cold run of the 1.25 x ring with 4.85 um stopped in the oscillator bench, because ngspice wrote
the last time point of vco_sweep07.dat twice and the bench refuses a time that does not increase. Its
figures in the table come from a rerun with a working copy of the bench that dropped the repeated line,
which was not committed.

## Cause
The ring needs its vring because the standard PMOS threshold is near 1 V at ss and -40 °C. Wider pull-ups
lower vring at a given current, but every micrometre also loads the stage, so band 0 slows while the heavy
bands run faster per current. The bank ratio then falls unless the bank grows with the fixed capacitance.

Two rows fence the current. At the high resistor corner (slow_cold) the search takes band 1 for
750/800 MHz only while band 1's top reaches the pair, and once band 0 takes 800 MHz the gain rises by
about 15%, so the top current cannot fall there. At the low resistor corner the same V-I converter gives
about 25% more current, which is where the output mirrors run short. Lowering the gain in band 1 with a
longer XRV needs more share to keep the tops, and the share's output Mos is already the worse of the two
and loses 28 to 33 mV in its enable switch Mse at -40 °C. The wider pull-ups also slow the ring's own
speed-up when hot, so the share overcompensates at the band bottoms at ff (low resistors, largest share
swing), and a shorter XRCP makes that worse.

## Fix
None taken. The ring and the current source stay as drawn and designed for the band drift (failure note
vco-drift-resistor-corner), and the output headroom at ss_low_rc stays on the pending list. The best of
these attempts kept the 1.25 x ring (pull-ups 10/0.15, keepers' PMOS 5/0.15, bank 3.75% larger) with XRV at
5.1 um and XRCP at 4.5 um, on the current source of the design before the drift work. The table gives its
figures from `signoff sim` of each bench at each corner (extracted ring, schematic of the rest).

| Row | Limit | tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|
| band_low | ≤ 400 MHz | 263.3 | 200.3 | 340.8 | 195.6 | 327 | 305.3 | 212.3 |
| band_high | ≥ 800 MHz | 1236 | 991.3 | 1510 | 1027 | 1296 | 1149 | 1244 |
| pair_margin | ≥ 10 MHz | 61.08 | 60.23 | 59.16 | 62.23 | 59.21 | 51.57 | 77.15 |
| vco_band_span | ≥ 1.4 | 1.56 | 1.518 | 1.609 | 1.538 | 1.511 | 1.442 | 1.695 |
| vco_bank_ratio | ≥ 3.6 | 4.694 | 4.95 | 4.43 | 5.253 | 3.964 | 3.762 | 5.861 |
| vco_band_step | ≤ 1.2 | 1.138 | 1.163 | 1.115 | 1.17 | 1.108 | 1.105 | 1.175 |
| vco_search_margin | ≥ 0 MHz | 36.28 | 16.48 | 15.41 | 18.48 | 26.69 | 7.818 | 57.26 |
| ring_buf_duty_low | ≥ 47 % | 49.42 | 48.96 | 49.8 | 49.01 | 49.98 | 48.38 | 49.96 |
| ring_buf_duty_high | ≤ 53 % | 49.42 | 48.96 | 49.8 | 49.01 | 49.98 | 48.38 | 49.96 |
| vco_power | ≤ 2.5 mW | 2.506 (not met) |  |  |  |  |  |  |
| ring_buf_power | ≤ 0.8 mW | 0.2402 |  |  |  |  |  |  |
| vco_gain_low | ≥ 280 MHz/V | 458 | 515.9 | 463.7 | 500 | 458.8 | 396.3 | 519 |
| vco_gain_high | ≤ 520 MHz/V | 458 | 515.9 | 463.7 | 500 | 458.8 | 396.3 | 519 |
| vco_drift_high | ≤ 0.67 | 0.6028 | 0.587 | 0.5973 | 0.587 | 0.597 | 0.5448 | 0.5449 |
| vco_drift_low | ≥ 0.28 | 0.4254 | 0.4095 | 0.3858 | 0.4095 | 0.4374 | 0.4006 | 0.4402 |
| vco_drift_band | ≤ 5.5 % | 3.827 | 2.382 | 5.154 | 2.382 | 3.803 | 4.66 | 5.158 |
| band_low_guard | ≥ 0 MHz | 95.71 | 156 | 11.7 | 156 | 29.24 | 44.46 | 128.5 |
| band_high_guard | ≥ 0 MHz | 303.2 | 122.6 | 517.7 | 122.6 | 427.6 | 279.8 | 310.2 |
| vco_search_margin_temp | ≥ 0 MHz | 22.62 | 16.48 | 11.7 | 16.5 | 26.69 | -1.079 (not met) | 39.24 |
| vco_ctrl_headroom | ≥ 50 mV | 150.9 | 62.03 | 177.9 | 62.03 | 91.66 | -37.53 (not met) | 171.8 |
| vco_ctrl_noise | ≤ -100 dBc/Hz | -100.1 | -96.75 (not met) | -101.7 | -98.98 (not met) | -99.68 (not met) | -100.1 | -99.43 (not met) |
| ring_start | ≤ 100 ns | 13.05 | 28.24 | 10.4 | 62.65 | 9.805 | 13.34 | 16.51 |
| ring_latched_start | ≤ 100 ns | 13.16 | 25.22 | 8.665 | 17.46 | 14.63 | 17.32 | 12.45 |

The output mirrors keep 50 mV at tt, ss and ff and at slow_cold, fast_hot and ff_high_rc, but not at
ss_low_rc (-38 mV on Mos at -40 °C and 12 mV on Mov at 125 °C, where the design review's row V2 found
both output devices in triode), so V2 is not closed. vco_power at tt is 2.506 mW against 2.5 (2.457 in
the CI run of commit d8a6aa7), because 800 MHz now falls in band 3 at tt, and vco_ctrl_noise at ss fell
from -98.25 (same CI run) to -96.75 dBc/Hz. At ff_high_rc the gain (519 MHz/V) and the drift (5.158%)
are now met, against 543.4 MHz/V and 7.396% in the crossing run of commit 6f5bc11, and at ss_low_rc
vco_search_margin_temp rose from -5.58 MHz in that run to -1.08 MHz.
Wider pull-ups closed more of the headroom but broke the drift at ff or the gain at slow_cold (table
above). The remaining steps lie outside the ring: a wider enable switch Mse (it costs Mos 28 to 33 mV at
-40 °C), or a band plan whose slow_cold and ss corners keep 750/800 MHz in band 1 with more margin.

These attempts were made on a side branch that was not merged, so their commits are not in the project history. The slow_cold figures of the kept attempt come from the run made on its circuits just before its commit.
