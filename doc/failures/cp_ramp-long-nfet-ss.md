# cp_ramp: NMOS units at L = 20 um fail to converge at ss

## What was run
The cp_ramp bench (code sweep, up and down, three vint levels) at tt, ss and ff, with the sink DAC
built from NMOS units of W/L = 0.42/20 um.

## What was seen
tt and ff passed. At ss the first operating point never converged: gmin stepping, source stepping and
the transient operating point all failed, and every node voltage came back NaN. A one-device deck
showed the cause: an nfet_01v8 of L = 20 um with zero drain voltage returns NaN with the ss models,
at 27 C as well as at 125 C. L = 16 um and shorter converge at all three corners. Switched-off
units sit at exactly that bias, because their drains collapse onto vss.

Because the sweep loop counted with a vector that the failed operating point never made, the bench
also ran on without end instead of stopping.

## Fix
- NMOS units and their diode use L = 16 um. The unit runs near gm/ID 14 instead of 13, and its
  mismatch rises from about 1.5% to 1.8%, which leaves the code-64 step well clear of a reversal.
- The sweep uses a bounded repeat loop, so a failed operating point voids the run and ends it.
