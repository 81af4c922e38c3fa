# cp_ramp: slow start of the P reference at 8 bits

## What was run
With 255 units a side, both DACs draw 25.5 uA at full code in the up state, so the bias legs had
to shrink to keep the full-code power row (0.05 mW) at ff and 1.89 V. The sink reference now takes
ib directly (200 N units), and the P diode was first cut to 5 units (250 nA). A transient of the
pump alone was then run by hand on the schematic at tt: ib stepped from 0 to 10 uA at 100 ns,
code 255, rup high, vint held at 0.47 vdd, 40 us. The 7-bit pump was run the same way at code 127.

## What was seen
| P reference | Full-code power at ff (mW) | Within 10% after ib steps on (us) | Within 1% (us) |
|---|---|---|---|
| 7-bit pump, 20 units (1 uA) | 0.028 | 3.2 | 4.3 |
| 5 units (250 nA) | 0.0487 | 17.0 | 24.4 |
| 10 units (500 nA) | 0.0491 | 9.0 | 12.7 |
| 20 units (1 uA) | about 0.050, estimated | 5.0 | 6.9 |

The power figures at ff come from the cp_ramp bench (`signoff sim`), except the estimate, which adds
0.5 uA at 1.89 V to the 10-unit figure. The pref node carries the gates of 266 P units, and the
reference current has to slew and then settle it. A detector that switched an extra sink onto pref
until the P side conducted brought the 5-unit case only from 24.4 to 16.1 us, because the tail is
set by the diode's own gm.

## Fix
The P reference runs at 10 units, which leaves the power row met at ff (0.0491 mW). In the same
transient the full-code current is 8% of its final value about 4 us after ib steps on, 49% at 6 us,
94% at 10 us and within 1% at 12.7 us. The tail is the diode's time constant of about 1.7 us, so more
reference current is the only direct cure, and that costs the power row. A cold start reaches lock
after 4.8 us in the cold start budget (CLODRA architecture, Budgets), so calibration ramps that
follow at once would trim against a pump far below its final current. The sequencer therefore holds
every ramp, calibration and move alike, until 800 reference cycles (16 us) after bias_en rises.
The logic bench checks this on every cycle of every case (no rup, rdn or ramp-mode bw_lo within 800
cycles of bias_en) and has a case that commands a move and a calibration right after the cold-start
lock. The loop model has no pump start-up, so its figures do not show the wait's effect on the trim.
