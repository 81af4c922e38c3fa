# Pump bench: the offset loop wanders without breakpoints and rings at a steep sample

## What was run
The pump bench with its seven held runs replaced by one run in which a behavioural loop moves fb's offset. The held current into vint is integrated from the third cycle, and the offset follows the integral, so the loop settles where the integral pump's charge over a cycle is zero. vint is then released for the spur in the same run. Both clocks were first a tanh of a sine, then the old bench's 100 ps linear edges written as expressions. Runs were at tt on the schematic by hand, and then under `signoff sim` at tt with the ten mismatch samples.

## What was seen
| Run | Clocks | Step grid at the edges | Loop gain (ps/fC) | Charge of a cycle, spread at a settled offset | Result |
|---|---|---|---|---|---|
| tt | tanh | none | 12 | 0.5 fC | offset jumps up to 4 ps from cycle to cycle, ends at -22.50 ps |
| tt | tanh | 10 ps | 12 | 0.01 fC | -20.28 ps, spur -76.09 dBc, ripple 0.030 mV |
| tt | linear | 20 ps | 30 | 0.005 fC | -20.24 ps, spur -75.59 dBc, ripple 0.032 mV |
| tt sample 3 | linear | 20 ps | 30 | | rings from -12.4 to -7.8 ps and back, still 2 ps apart after ten cycles, bench failed |
| tt and samples 1 to 10 | linear | 20 ps | 18 | | every sample settled within 0.3 ps over its last four edges |

## Cause
A clock written as an expression has no breakpoints, so the step lands on the pump pulses differently in every cycle, and the charge of a cycle moves by far more than the loop's resolution. The tanh edges also gave 10% less ripple at vc than the linear edges of the old pulse sources. The charge slope near the null is 0.02 to 0.06 fC/ps a cycle over tt and its samples, and at sample 3 a gain of 30 ps/fC put gain times slope near 1.8, where a sampled loop rings.

## Fix
A PWL source puts breakpoints every 20 ps from 100 ps before to 500 ps after each ref edge, the clocks keep the linear 100 ps edges, and the loop gain is 18 ps/fC. The null is the mean offset at the last four held edges, which must lie within 1 ps of each other.

## Against the search bench
Both benches were run under `signoff sim` on the schematic. The reference null comes from held runs of the search bench's deck at two fixed offsets with a 20 ps step limit, charge over cycles 5 and 6 (at ss also 9 and 10, which moved the null by 0.1 ps).

| Corner | Null, search bench (ps) | Null, loop (ps) | Null, 20 ps reference (ps) | Spur, search / loop (dBc) | vc ripple by harmonic 1, 2, 10, search (mV) | Same, loop (mV) |
|---|---|---|---|---|---|---|
| tt | -19.89 | -20.16 | -21.4 | -75.17 / -75.61 | 0.034, 0.031, 0.031 | 0.032, 0.030, 0.030 |
| ss | -27.99 | -30.59 | -29.4 | -72.43 / -77.30 | 0.046, 0.032, 0.025 | 0.026, 0.025, 0.025 |

Both benches lie within 1.5 ps of the reference. The search bench's spur run released vint at the operating point and took its Fourier window over cycles 9 to 16, where vint still drifted (-0.043 mV at ss), and that drift raised its first harmonic alone. The loop's run holds vint until the pumps have settled, and its first harmonic is in line with the others.
