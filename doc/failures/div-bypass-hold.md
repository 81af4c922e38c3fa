# Divider: bypassed cell left clocked

## What was run

The divider sequence testbench (bench divseq, tt, 1.2 GHz clock) changes the modulus every period across 7/8 and
15/16, with n moved 0.5 ns after each fb edge. It was run on a variant of the divider in which cells 2 and 3 stay
clocked when the range extension bypasses them, so that only the OR gates on the modulus inputs shorten the chain.

## What was seen

Eleven of 40 periods miscounted. The first error came at the first 15 to 16 crossing that followed a run of short
periods: the period at N = 16 ended after 8 cycles. Once one period is wrong the later n changes no longer fall
just after an fb edge, so the errors after it are consequential.

A cycle model of the chain showed the same thing before any transistor run: 49 errors in 430 random moduli
between 7 and 18 with the cells left clocked, and none with them held.

## Cause

A bypassed cell keeps dividing its input while it has no part in the count. When it is brought back, its phase
depends on how many short periods went before, so it asks the cell below for its extra cycle at the wrong point and
the first period at the new N is wrong.

## Fix

Every active cell is in the same state just after an fb edge: fo low and its modulus output high. A bypassed cell
is now held in exactly that state by asynchronous reset and set on both latches of its two flip-flops (en2 for
cell 2, the retimed n4 for cell 3), so that the chain at the fb edge looks the same whatever length it had
before. The held cell's modulus output is high, which also gives the forced modulus input of the cell below it.
The sequence testbench then counted every period correctly.
