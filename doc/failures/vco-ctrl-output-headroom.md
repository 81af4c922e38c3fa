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

## A fixed part taken off the share
We tried to lower the share's level without lowering its swing over temperature. A copy of ib, taken from the kick's diode pq, supplies a fixed part of the diode Mds's current at s, so the mirrors Mos, Mpy and Msn copy the share less that part. The loop of Mc1 and Mc2 still sets the share through the Vgs of Mc1, and only runs Mc1 at a lower current. The copy's gate is filtered again from pq. A first cut of twenty units with its gate on pq gave -96.8 dBc/Hz at tt in a hand .noise at the base's 800 MHz point, because the noise of ib and the bias core passed the kick's pole. Msn is six times as wide, so that its copy stays above Mkd when hot, where Mds keeps as little as 28 uA at tt and 125 C. The lines of attempt 1, added to the circuit of 6e5044f:

```
XMFIX s fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 m=32 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRFIX pq fixed vss sky130_fd_pr__res_high_po w=0.35 l=172
XCFIX vss fixed vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=48 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSN k s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1.35 m=6 ad=1.31 as=1.31 pd=9.58 ps=9.58
```

Attempts 2 and 3 are the same with m=16 and m=1 on XMFIX. The fixed part is then about 150, 75 and 5 uA at ss_low_rc and -40 C (hand operating points). Every figure below comes from `signoff sim crossings/crossings.toml vco_ctrl --corner ss_low_rc`, `signoff sim signoff/clodra.toml vco_ctrl --corner tt` and `--corner ss`, `signoff sim crossings/crossings.toml vco --corner slow_cold` and `signoff sim signoff/clodra.toml vco --corner tt`, on commit 6e5044f for the base and on 6e5044f with the lines above for the attempts, which were not committed (extracted ring, schematic of the rest). The band 1 top is read from the current source bench's ss run at -40 C, which uses the models of slow_cold. The 750/800 MHz pair needs 868.75 MHz there at g = 6.5%.

| Design | vco_ctrl_top_headroom at ss_low_rc (mV) | at ss (mV) | at tt (mV) | vco_ctrl_noise at tt (dBc/Hz), band | at ss_low_rc (dBc/Hz) | at ss (dBc/Hz) | Band 1 top at ss and -40 C (MHz) |
|---|---|---|---|---|---|---|---|
| base | -36.3 (Mos, -40 C) | 52.2 | 132.5 | -100.04, 3 | -99.12 | -97.18 | 873.1 |
| attempt 1 | 64.9 (Mov, -40 C) | not measured | 109.5 (Mfix, 125 C) | -96.63, 1 | -94.33 | not measured | 684.7 (band 0 804.3) |
| attempt 2 | 17.7 (Mov, -40 C) | 112.2 | 186.2 | -98.74, 2 | -96.77 | -96.10 | 787.2 (band 0 923.1) |
| attempt 3 | -32.8 (Mos, -40 C) | 56.2 | 136.7 | -100.01, 3 | -99.03 | -97.07 | 867.7 |

The noise at tt of the base and of attempt 3 is worked out from the bench's current noise and ring gain (20.38 and 20.44 pA/rtHz at 6.91e11 Hz/A), since the bench prints both as -100.

| Design | slow_cold band, K_vco (MHz/V) | slow_cold vco_drift_band (%) | slow_cold vco_search_margin_temp (MHz) | tt band, K_vco (MHz/V) | tt vco_drift_band (%), bottoms, tops | vco_power at tt (mW) |
|---|---|---|---|---|---|---|
| base | 1, 527.6 | 2.04 | 39.75 | 3, 491.8 | 3.12, -3.12, +0.49 | 2.447 |
| attempt 1 | not measured | not measured | not measured | 1, 749.6 | 13.49, -13.49, -1.51 | 1.977 |
| attempt 2 | 0, 699.3 | 3.24 | 95.07 | 2, 599.8 | 3.43, -3.43, -0.50 | 2.204 |
| attempt 3 | 0, 547.1 | 2.03 | 44.24 | not run | not run | not run |

Two runs of attempt 1 stopped. The current source bench at ss found band 6's top with three edges in its window, and the oscillator bench at slow_cold stopped when ngspice wrote the last time point of vco_sweep08.dat twice. Its ss run at -40 C shows that no band reaches 868.75 MHz at slow_cold. At 10 kHz the current noise at tt rose from 62.6 pA/rtHz to 565 in attempt 1 and 268 in attempt 2.

### Cause
The band plan at slow_cold leaves no room for a lower top. Band 1 reaches the pair there by 4.4 MHz, which is about 5 uA of ring current, so a single unit of the copy (attempt 3) already moves 800 MHz into band 0 and raises K_vco from 527.6 to 547.1 MHz/V. ss_low_rc needs well over 85 uA less at its top, since attempt 2 takes that much and still misses by 32 mV. The copy of ib cannot tell the two corners apart. ib is about 35% higher at the low resistor corner than at the high one (11.6 against 8.6 uA, hand operating points at ss), so the copy takes off only about a third more at ss_low_rc than at slow_cold.

The share keeps its swing, and even gains some, but the band bottoms run mostly on the share. With less share under them the same swing is a larger fraction of their current, and the bottoms over-correct (-13.5% at tt in attempt 1). The swing also grows, because the copy falls about 10% when hot through the long Mq and Mc1 runs at a lower current.

In a hand .noise at tt the copy's own channel noise reaches vring at twice its value and about cancels what the smaller Mds and Mos save. The noise at 1 MHz then rises mostly because the 800 MHz point moves into a faster band, where the ring's d f / d I is higher (9.56e11 Hz/A in band 1 against 6.91e11 in band 3 at tt). Below the filter's pole the noise of ib reaches the share in full. The filter also keeps the share out of the ring for some 20 us after power-up at tt, since fixed starts at 0 V and the copy runs far above its size (hand transient of bias and vco_ctrl).

### Outcome
Not kept. The circuit stays as at 6e5044f. Every size of the copy moves slow_cold out of band 1 and raises K_vco there. The sizes that help ss_low_rc also lift K_vco at tt over 520 MHz/V and miss the noise row at tt, and attempt 1 misses the drift at tt as well. The runs at ff, fast_hot and ff_high_rc, the vco bench at ss and ss_low_rc and the ring start-up bench were not made.
