# Logic: eor set one cycle after busy fell

## What was run
The cocotb logic bench, case trim_pinned: a pair whose entry starts at 250 and needs 289, moved back and forth ten times, with the sticky bits cleared before each move and status polled until busy is clear.

## What was seen
eor was never seen, although the trim pinned at 255 and pushed further on every later ramp. A trace of the register block showed each eor set cleared by the next move's clearing read.

## Cause
The trim registered its eor pulse, so the sticky bit set one cycle after the sequencer left the ramp and cleared busy. A poll in that cycle saw the move finished without eor.

## Fix
eor now comes from the update itself, so the sticky bit sets at the same edge as busy falls.
