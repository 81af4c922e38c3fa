# Output mirrors out of headroom at the band tops at ss and -40 C

## What was run
The current source bench (benches/vco_ctrl.py at f4bea2a, circuit of 6fbf170) through `signoff sim` at tt, ss and ff and at the four crossings, after its headroom row took in the output devices at every band's top at -40 and 125 C, with vring held where the running ring and its buffer set it. The causes and the attempts below come from hand decks of the bias, vco_ctrl, the extracted ring and its buffer (ring netlist from the signoff run of the same commit), with band 0 at 0.67 vdd, and from the same ring fed by a current source.

## What was seen
The row as it stands on the present design, in mV:

| tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| 116.1 | 34.0 | 179.1 | 34.0 | 58.7 | -59.5 | 173.1 |

The worst device is the share's output Mos at -40 C in every case but ff_high_rc. At ss_low_rc both outputs are in triode at both ends (Mos -59 mV at -40 C, Mov -35 mV at 125 C), and every band's top is held at 999 uA and 1.495 V at -40 C.

The ring sets vring from its current alone, the band makes no difference (extracted ring at ss_low_rc and -40 C, bands 11 and 15 alike):

| Ring current (uA) | 900 | 1000 | 1100 | 1200 | 1300 |
|---|---|---|---|---|---|
| vring (V) | 1.457 | 1.494 | 1.530 | 1.564 | 1.598 |

The design asks for about 1250 uA at the top at ss_low_rc and -40 C (560 uA from the V-I converter, 690 uA from the share), so the outputs get about 130 mV between vring and vdd, while their Vdsat is 234 and 249 mV at that current.

| Attempt | Change | ss_low_rc, -40 C (uA, V, Mov / Mos margin) | ss_low_rc, 125 C | Other effect |
|---|---|---|---|---|
| 1 | every lvt PMOS of both mirrors and the share's switch twice as wide | 1038, 1.514, 23 / -1 mV | 993, 1.411, 35 / 49 mV | noise at 1 MHz at tt -99.34 dBc/Hz against -100.09 (hand .noise at the bench's 800 MHz point) |
| 2 | the same, three times as wide | 1053, 1.520, 45 / 27 mV | 1007, 1.418, 69 / 82 mV | -98.97 dBc/Hz at tt |
| 3 | attempt 1 with both poly resistors 1.25 times longer, every current about 20% lower | 914, 1.467, 82 / 62 mV | 858, 1.348, 116 / 132 mV | drift at fixed vc from -40 to 125 C up to +9.1% at slow_cold (band 5, 0.28 vdd) and +14.2% at ff_high_rc (band 12, 0.28 vdd), against +5.6% and +9.3% before |

Attempts 1 to 3 are hand transients (one band, 20 ns segments), not bench runs.

## Cause
At ss and -40 C the ring needs about 1.5 V of vring for 1 mA, and the low resistor corner raises both the V-I converter and the share by about 15%. No width of PMOS mirror leaves 50 mV beyond Vdsat in the 130 mV that remain at the full current, and every widening raises the mirrors' channel noise, which already sits at the noise row's limit at tt. A lower current at the top does restore the margin, but the share's swing over temperature falls with it, and the drift rises at once, so the share has to keep its swing in absolute terms.

## Fix
Not found within vco_ctrl. The margin at ss_low_rc needs either a ring that runs its top current at a lower vring (its pull-ups), or a top current about 20% lower there, with a share whose swing over temperature does not fall with its level. Attempts 1 to 3 are not committed.

The drift design (failure note vco-drift-resistor-corner) lowered the share's level, and the share's switch Mse is now half as wide again (twice as wide moved the drift at ss_low_rc to 3.52%). The row then reads, in mV:

| tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| 135.5 | 56.0 | 179.4 | 56.0 | 80.5 | -33.3 | 173.3 |

Every figure comes from the current source bench on the committed design (bd47d55), which gave 48.4 mV at ss and slow_cold before the switch was widened (03c0fa4). ss_low_rc still misses the row by 83 mV, with Mos at -40 C as the worst device.

## Taken back
The extended headroom row and the drift design were taken back with it (commit b8dc046, failure note vco-drift-share-state), so the current source bench's row is again the one that leaves the output devices out. The figures above stand as the record of the attempts.
