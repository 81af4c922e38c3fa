# PFD: lock window at the crossings

## What was run
The PFD bench at the four crossings of the crossings configuration, on the schematic. Then hand decks of the window reference's operating point and of the ref-line delay cell alone at the seven cases below, and hand decks of the bench's two window sweeps in 0.2 ns steps (one ngspice run each, so the edges read to 0.1 ns). The design kept was then run in the whole PFD bench at the crossings and at tt, ss and ff.

## What was seen
Window edges of the design with a ramp current (lead / lag, ns, PFD bench):

| slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|
| 6.85 / 6.85 | 3.85 / 3.85 | 4.15 / 3.55 | 6.15 / 6.85 |

The ref-line cell alone took 5.88 ns at tt, 6.41 at ss, 5.35 at ff, 7.75 at slow_cold, 4.49 at fast_hot, 4.52 at ss_low_rc and 7.52 at ff_high_rc. A fit of its logarithm to process, temperature, resistor corner and supply, each a step of one, gave about 0, -0.095, +0.175 and 0. The window of 4 to 6 ns allows about ±0.2, so the resistor term alone nearly used it up, and the crossings add the temperature term to it.

The reference also ran out of headroom at slow_cold. Its summing PMOS diode needed 1.25 V, which left the follower of the Vgs branch in triode and held va at 0.46 V instead of about 0.59 V.

| Attempt | slow_cold | fast_hot | Other cases |
|---|---|---|---|
| one multiplier share instead of two | 6.7 / 6.5 | not run | not run |
| and lvt summing diode and ramp sources | 6.3 / 6.1 | 4.1 / 3.9 | cell alone 4.88 ns at ss_low_rc and 7.32 ns at ff_high_rc, so not pursued |
| RC with the multiplier's current alongside, both lines alike | 5.7 / 5.5 | 4.3 / 4.3 | ss 5.9 / 5.7, ff 4.1 / 4.3, ss_low_rc 4.7 / 4.3, ff_high_rc 5.3 / 5.7, tt 4.9 / 4.9 |

## Cause
The multiplier's current runs near weak inversion, so it rises with temperature and falls faster than 1/R with the resistor corner. It made up more than half of the ramp current, so the delay was short hot and long cold and moved more with the resistor corner than a plain RC. That compensated the sign-off corners, which pair slow with hot, and failed at the crossings, which pair slow with cold and put the resistor against the transistors.

## Fix
The window delay is an RC again, a 2 kOhm/sq poly resistor from the driven input into a PMOS gate capacitor (W = 2.55 um, L = 2 um), with a copy of the multiplier's current switched in alongside. The RC part moves only with the resistor corner in the kit's models, and the gates around it are about 9% slower hot, so the copy (about an eighth of the charge current at tt) keeps the window flat over temperature. The Vgs branch is gone. The ref line is 42 um of resistor with one copy (W = 2 um). The dn line, whose edge adds a flip-flop delay and so spreads more, is 33.5 um with 2.2 copies.

PFD bench after the change (lead / lag, ns):

| tt | ss | ff | slow_cold | fast_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| 4.95 / 4.95 | 5.85 / 5.75 | 4.15 / 4.25 | 5.75 / 5.55 | 4.15 / 4.25 | 4.65 / 4.25 | 5.35 / 5.75 |

The reset pulse stayed within 160 to 279 ps, the power went from 0.0608 to 0.0624 mW at tt and is at most 0.0700 mW (fast_hot), and no pol, lwin or en error was seen. The edges come within 0.15 ns of the limits at ss, ff and fast_hot, so the margin is small. A window referred to the reference period would remove the resistor term, which no on-chip RC can.
