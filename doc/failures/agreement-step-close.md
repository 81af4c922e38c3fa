# Agreement bench: the step run closed at 40 ns

## What was run
The agreement bench of commit 6fbf170 at ff, with its probe read from 40 to 70 ns in place of 70 to 105 ns, and the step run's PFD enabled at 40 ns in place of 70 ns, on this 8-core machine at a load of about 10 with signoff's ngspice start-up file.

## What was seen
The step run stopped at 39 ns to place its reference and found no fb edge before the stop, so the bench failed (`measure fb_last ... out of interval`). Before that, the step run's first transient operating point failed, and the bench solved it again with Newton first. In the step run of 6fbf170 at ff, the first fb edge came at 57.8 ns, although clk_out ran from 5.3 ns.

## Cause
At 400 MHz (N = 8, band 15 at ff) the divider gives its first fb edge about 50 ns after the ring starts, so the reference cannot be placed before about 60 ns. Closing at 60 ns in place of 70 ns would save under 4% of the step run.

## Fix
The step run keeps its close at 70 ns. Only the probe was shortened. The agreement bench at ff then read step_error_pct = 6.23 against 6.37, and probe_mhz = 398.665 against 398.617.
