# Logic: two long paths at the slow corner

## What was run
The whole logic was synthesised with Yosys onto the sky130 HD cells (typical Liberty for mapping) and timed with OpenSTA against the ss_100C_1v60 Liberty, with a 20 ns reference clock, ideal clocks, no derate and the tap clock asynchronous to the reference. This was a development check of our own, not the flow.

## What was seen
| Version | Worst path | Slack |
|---|---|---|
| first | trim entries, largest of eight, length check (times 25 and 255), then the write enable of every register | -9.42 ns |
| second | search snapshot, count times 2000, comparison with the limit, then the band register | -0.97 ns |
| third | trim entries to the registered largest entry | -1.25 ns |
| fourth | trim entries to the registered largest entry | +3.05 ns (register to register) |
| fifth, with the changes below | trim entries to the registered largest entry | +3.55 ns |

The tap counter's own increment path has +0.29 ns of slack at ss with a 3.6 ns tap period (a 1.1 GHz ring), +1.18 ns at tt with 2.8 ns and +1.19 ns at ff_n40C_1v95 with 2.2 ns.

## Cause
The length check sat in one cycle behind a chain of seven compare-and-select stages, and it was merged into a shared accept signal that gated every register. The band search compared count times 2000 against a limit, so three adders and a comparator lay between the counters and the band register in the cycle that decides a step.

## Fix
- The largest entry is found by a three-level tree and registered, its product with 25 is registered in the register block, and each register has its own write enable.
- The search thresholds are now counts. The coarse ones are constants of G_PERMILLE and the pair, and the two at the window register are divided by 2000 in eleven cycles while the first coarse counts run. The decision is two 10-bit subtractions, one addition and one comparison.
- The closing preset is chosen one cycle after the bottom count, from registered values.
