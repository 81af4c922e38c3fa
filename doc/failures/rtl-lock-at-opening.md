# Logic: lock one cycle late when the loop opens

## What was run
The smoke testbench of the logic (make -C rtl smoke), a coarse behavioural loop in SystemVerilog that checks every cycle that lock and out_en are low while pfd_en is low or a preset is on.

## What was seen
Two failures, each in the cycle after a move opened the loop for a band search: pfd_en had fallen and lock was still set.

## Cause
The lock detector cleared lock at the first edge that saw pfd_en low, one cycle after the sequencer dropped pfd_en.

## Fix
The sequencer spends one cycle in an opening state with a flag to the lock detector before it drops pfd_en, so lock and pfd_en fall at the same edge. Stopping the logic through the start bit clears lock in the same way.
