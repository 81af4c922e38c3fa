# Lock bench: the hold run at ss starts 1% fast and misses its correction

## What was run
The lock bench of commit bb6a024 at ss on the extracted ring (`signoff sim`), with the transistor decks' operating point solved with the ring off and the ring enabled at 1 ns.

## What was seen
| Figure | Value | Limit |
|---|---|---|
| hold_residual | 1.687 | at most 0.5 |
| hold_start_ps | 293.8 | 240 to 360 |
| hold_count_errors | 0 | 0 |
| drift_ps, settling run | 2.84 | at most 10 |

The fb period before the hold run closed its loop was 19.79 ns (808.5 MHz) at the settled vint of 0.936 V, where the settling run's fitted curve gives 800 MHz. The probe at the preset of 0.955 V read 809.5 MHz. The whole deck's output frequency rose from 75 to 802 MHz between 20 and 36 ns after the ring started and was still rising by about 2 MHz at 90 ns, so over the first 100 ns it moved by about 120 MHz/V of vint, against about 500 MHz/V in the tuning runs. The loop spent the ten cycles pulling the ring in, and the 300 ps step was left at 1.7 times its size after four cycles.

With the ring on at the operating point and started from a short low pulse on ring_en (commit 44a2d94's decks), the same bench at ss met every row (hold_residual 0.115, drift_ps 1.97, 468 CPU s), but at ff Newton failed in one probe deck and ngspice's transient operating point then ran the oscillating ring for 10 us.

## Cause
Not settled. The whole deck at ss has a node that settles over hundreds of nanoseconds after the ring is enabled from off, so that the ring's frequency in the first 100 ns follows its start more than vint. The tuning deck (bias, vco_ctrl, ring and ring buffer alone) does not show it to the same degree.

## Fix
The cause was vc, pulled low by the V-I converter's turn-on when ring_en rises and slow to return through R1 and C2 (failure note lock-hold-vc-kick). The decks now hold vc at its preset through the ring's enable.
