# PFD: lock window from a ramp current

## What was run
We rebuilt the window delay as a current ramp. A PMOS mirror (W = 2 um, L = 1 um) charges a PMOS gate capacitor (L = 1 um, W = 2.8 um on the ref line and 2.15 um on the dn line) up to the sense inverter's trip, and a minimum NMOS clears it on the falling edge. Both lines take their current from one reference inside the PFD, so the ports are unchanged. The reference adds twice the core current of a beta multiplier (0.9 uA) to a weak-inversion Vgs across 93 um of 2 kOhm/sq poly, about 3 uA in all.

The PFD bench (`signoff sim signoff/clodra.toml pfd`) was run at tt, ss and ff on the schematic. The delay cell alone, the reference's operating point and the bench's two window sweeps at other temperatures and at two crossings were run in hand decks, also on the schematic.

## What was seen
| Version | tt lead / lag (ns) | ss lead / lag (ns) | ff lead / lag (ns) |
|---|---|---|---|
| RC with a PMOS gate capacitor (before) | 4.85 / 4.95 | 5.95 / 5.95 | 3.95 / 4.05 |
| Ramp current | 5.05 / 5.15 | 5.65 / 5.45 | 4.45 / 4.75 |

The other PFD rows held in the same bench runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse (ps) | 198.7 to 212.1 | 250.2 to 272.4 | 162.5 to 171.2 |
| Reset skew (ps) | 8.1 | 23.1 | 7.6 |
| pol, lwin and en errors | 0 | 0 | 0 |
| Power before (mW) | 0.0516 | 0.0487 | 0.0566 |
| Power after (mW) | 0.0608 | 0.0573 | 0.0671 |

The two window sweeps of the bench took 179 s of CPU at tt against 175 s for the RC version, run side by side in hand decks, so the larger netlist costs the lock runs little.

The reference gives 3.05, 2.82 and 3.41 uA at tt, ss and ff, of which the core is 0.90, 0.92 and 0.93 uA. The ref-line cell alone takes 5.88 ns at tt, 9% more at ss and 9% less at ff, where the RC cell took 21% more and 18% less.

The hand sweeps gave these window edges (lead / lag, ns):

| Case | RC (before) | Ramp current |
|---|---|---|
| tt, -40 C | not run | 5.45 / 5.75 |
| tt, 125 C | not run | 4.85 / 4.95 |
| ss, -40 C, 1.71 V | 5.45 / 5.35 | 6.85 / 6.85 |
| ff, 125 C, 1.71 V | 4.25 / 4.35 | 3.85 / 3.85 |

## Cause
The earlier versions missed because the RC product follows the poly resistor's corner (about ±15%) and neither capacitor could offset it, since the gate oxide moves by only 3.7%. The clearing and sense gates inside the cell added their own speed spread, so the cell alone spanned 1.48:1 from ss to ff, while 4 to 6 ns allows 1.5:1 for the whole window, flip-flop delays included.

With a ramp current the delay is C·V/I, where V is the trip voltage. The trip follows vdd, so the low supply at ss (1.71 V against 1.89 V at ff) takes about 10% off the spread. The beta multiplier's current rises with temperature about as fast as the high resistor corner lowers it, so its share stays at 0.9 uA over the three corners. The Vgs share falls with temperature, so the sum rises far less than the core alone would (1.9 times from -40 to 125 C in the bias block). The cell alone then spans 1.20:1.

Note that the core share meets the corners partly because they pair slow with hot, like the weak-inversion attempt, but far less. At tt the window edges move by up to 0.8 ns from -40 to 125 C. At the crossings it leaves the 4 to 6 ns range, where the RC version stayed inside. A hand run of the cell alone with one core share instead of two was nearly flat over temperature at tt (+4% at -40 C, +3% at 125 C) but spanned 1.30:1 over the corners. That mix was not run in the PFD bench.

## Fix
The ramp current is kept, and the row pfd_window_min is no longer pending. The PFD has 204 transistors instead of 188 and draws about 18% more power. The crossings still need a reference that is flat over temperature with about 10% more corner compensation, or a window referred to the reference period.
