# Lock bench: the hold run closed at its first fb edge after 22 ns

## What was run
The lock bench of commit 6fbf170 with two changes, at tt and ff, each run in its own folder on this 8-core machine at a load of 7 to 11 with signoff's ngspice start-up file, so that its figures match `signoff sim`. The probe ran to 50 ns in place of 60 ns, and the hold run stopped at its first fb edge after 22 ns and closed the loop one fb period later. That period was taken as sixteen clk_out periods, measured over the eight before the stop, in place of the fb period before the stop. The ring is extracted and the other blocks are schematic.

## What was seen
| Corner | Run | Last fb edge before closing (ns) | hold_start_ps | hold_residual | hold_drift_ps | f_out_mhz |
|---|---|---|---|---|---|---|
| tt | 6fbf170 (`signoff sim`) | 60.78 | 296.3 | 0.182 | 251.85 | 801.31 |
| tt | stop after 22 ns | 26.49 | 265.5 | 0.200 | 232.92 | 801.19 |
| ff | 6fbf170 (`signoff sim`) | 62.66 | 302.1 | 0.143 | 254.18 | 801.36 |
| ff | stop after 22 ns | 41.43 | 299.6 | 0.153 | 245.45 | 801.34 |

The settling run, which the hold change does not touch, moved only through the shorter probe (start_phase_ps within 2 ps, drift_ps within 0.5 ps, phase_error_ps within 0.3 ps), and power_mw stayed at 5.551 mW (tt) and 6.735 mW (ff).

## Cause
In the tt run the ring had been running for only 25 ns at the stop. In the first hold run of 6fbf170 at tt, the ring's frequency over 10 ns windows rose from 793 MHz at 6 ns to 799.1 MHz at 12 ns and about 800 MHz from 18 ns on. The eight clk_out periods from 14.5 to 26.5 ns were therefore still slow, the next fb edge came 31 ps earlier than extrapolated, and the hold run started 31 ps short of its step. At ff the stop fell at 41 ns, so the periods were settled and the start moved by 2.5 ps.

## Fix
The hold run stops at its first fb edge after 32 ns, so the eight clk_out periods start no earlier than 20 ns.
