# PFD: pol reads a 100 ps lag as a lead

## What was run
The PFD bench at tt, with pol taken by a flip-flop clocked on up and fed from the dn flip-flop's output before its buffers.

## What was seen
pol was 1 at a 100 ps lag as well as at a 100 ps lead (pfd_pol_errors = 1).

## Cause
The clock (up) was two inverters later than the data (dq), about 150 ps, so dn was already high when the flip-flop sampled it at a 100 ps lag.

## Fix
The polarity flip-flop now samples dn, the buffered output, on up, so both see the same flip-flop and buffer delays.
