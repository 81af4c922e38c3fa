# Loop: phase margin under 45 degrees at tt once the oscillator's control lag is modelled

## What was run
The model bench measures the blocks at its corner and computes the crossover and phase margin at
800 MHz with the T_ref/2 sampling lag. Once it also measured the lag between vc and the ring
frequency (a 20 mV vc step on the real bias, vco_ctrl, ring and ring buffer: 2.42 ns time constant
and 0.69 ns delay at tt), the margin at tt fell below the row.

| Corner, C2 | K_vco at 800 MHz (MHz/V) | Crossover (MHz) | Margin, normal (deg) | Margin, ramp (deg) | Run |
|---|---|---|---|---|---|
| tt, 2.0 pF, no lag | 574 | 3.57 | 47.8 | 50.2 | model bench at tt, development run |
| tt, 2.0 pF, with lag | 574 | 3.56 | 43.8 | 49.0 | model bench at tt, development run |
| tt, 1.4 pF, with lag | 574 | 3.66 | 48.8 | 50.8 | model bench at tt, development run |
| ff, 1.4 pF, with lag | 572 | 3.75 | 49.7 | 45.7 | model bench at ff, development run |

## Cause
The filter was sized for K_vco of 400 MHz/V, which puts the crossover at 2.5 MHz and the C2 pole at
10 MHz, four times higher. The ring's measured gain at 800 MHz is 572 to 574 MHz/V at tt and ff, so
the crossover sits at 3.6 MHz, only 2.8 times below the pole, and the 3 ns of lag in vco_ctrl and
the ring costs another 4 degrees there.

## Fix
C2 is 1.4 pF (MIM 26.3 um square), which puts its pole at 14.4 MHz, four times the measured
crossover again. Lowering the pump currents by 15 to 25% was also computed on the tt parameters
and gave 47 to 49 degrees in normal mode but only 45 to 47 in ramp mode, so C2 was chosen. The
smaller C2 raises the ripple on vc by 1/0.7, which the reference spur row (limit -33 dBc, -78 dBc
at tt in the pump bench's development runs) can take.
