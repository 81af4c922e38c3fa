# Pump: null offset of 215 ps in one mismatch sample

## What was run
The pump bench at tt with two mismatch samples. The replica was one unit (5 uA) of each source, and the buffer that holds the dump node d at vint had a one-unit tail (5 uA).

## What was seen
The offset that nulls the integral pump's charge was 15 ps in one sample and 215 ps in the other (limit 150 ps). In the bad sample the charge per cycle changed only half as fast with the offset as at nominal.

## Cause
When neither switch is closed, both pumps send their currents to d, and the buffer absorbs the difference. Under mismatch the replica's single unit set vbp a few percent off for all sources, so the proportional pump alone left several uA at d, beyond the buffer's 5 uA. d ran to a rail, and every edge then started with the source drains far from vint.

## Fix
The replica is now a full copy of the integral pump (four units and the same switches), and the buffer's tail is four units (20 uA). The two samples give 17.6 ps and 2.8 ps, and the pump's supply power rises from 0.22 to 0.27 mW.
