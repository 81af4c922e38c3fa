# Lock bench: vc pulled low when the ring is enabled

## What was run
The lock bench at tt, ss and ff (`signoff sim`) on the merged design with the two-mirror current source, and the bench's open-loop probe deck at tt run again by hand for 120 ns with the nodes of vco_ctrl, vc and vint saved.

## What was seen
| Figure | tt | ss | ff |
|---|---|---|---|
| hold_residual (at most 0.5) | 1.596 | 1.338 | 0.412 |
| hold_drift_ps | 468 | | 239 |

In the probe deck at tt the ring's frequency rose from 787 MHz at 10 ns to 805.5 MHz at 70 ns with vint fixed at 1.0007 V. Over the same time vc rose from 0.956 to 1.000 V, while the CTAT share's nodes (s, y) and the bias did not move. The probe, read from 32 to 60 ns, gave 797.8 MHz, so the settling run's fitted curve ran about 8 MHz slow and the hold run started about 1% fast.

## Cause
The decks solve their operating point with the ring off, when the V-I converter's input device has its source open and no channel. When ring_en rises it turns on and takes its channel charge from vc, about 45 mV on C2, which comes back through R1 and the OTA over 60 ns. In the IP the ring has run for microseconds before any loop is closed, so this is a fault of the bench's start, not of the loop.

## Fix
A second preset switch, open through the operating point, holds vc at the preset from 0.4 ns before ring_en until 3 ns after it, so the charge comes from the bench's source.
