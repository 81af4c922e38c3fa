# Model: the pumps deliver about 80% of their static current in short pulses

## What was run
In the clean-clone CI run of commit ee244ff the model ran ahead of the transistors on the agreement bench's 400 to 450 MHz step, and model_agreement stood at 13.67, 14.41 and 16.07% at tt, ss and ff against its 20% limit. The agreement bench, rerun alone at tt on commit 3fbd0d1, gave 13.67% again: the transistors rose 13.3 MHz in the first cycle after the step and the model 19.1 MHz.

Two suspects were measured at tt in the model bench's run folder, on the corner's netlists (the extracted ring and the schematic of the other blocks):
- the charge of short pulses. The real PFD drives the real charge pump with both outputs held at 0.47 vdd, and the reference and fb edges step through an aligned cycle and fb lags and leads of 1.25 and 2.5 ns, and in a second run lags of 4 and 8 ns. The charge of each cycle, less that of the aligned cycle, is set against the current of the pump's operating point with one switch held on, which the model used until now.
- the lag from a kick of vc. vc rises by 150 mV over 2.5 ns and decays over 11 ns, as the proportional pump's kick into C2 and R1 does, on the real bias, vco_ctrl, ring and ring buffer in band 8. The ring's edges are fitted with a first-order lag and a delay, with a quadratic curve of frequency against vc.

## What was seen
Charge of the proportional pump's up side at tt (steady current 82.6 uA at 0.47 vdd):

| fb lag (ns) | Charge beyond the aligned cycle (fC) | Steady current times the lag (fC) | Ratio |
|---|---|---|---|
| 1.25 | 74.4 | 103.3 | 0.72 |
| 2.5 | 158.7 | 206.6 | 0.77 |
| 4 | 265.9 | 330.6 | 0.80 |
| 8 | 532.8 | 661.1 | 0.81 |

From one width to the next the pump adds 67 to 71 uA, 81 to 86% of its steady current, and each pulse loses about 10 fC more at its start. The down side and the integral pump give the same shares (0.79 to 0.82). The cause inside the pump was not traced.

The kick gave a time constant of 2.09 ns and a delay of 0.65 ns at tt, against 2.18 and 0.67 ns from the 20 mV step of the same bench on the same netlist. The lag is linear over the kick and does not explain the gap.

## Cause
The model took each pump's current from an operating point with its switch held on, a state that the loop never holds for more than a few nanoseconds. In the pulses of a step the pumps deliver about a fifth less, so the model's proportional kick and its integral charge were both about 20% too large.

## Fix
The model bench and the agreement bench measure the charge of pulses of 1.25 and 2.5 ns on each side of both pumps through the real PFD (deck mp_charge, about 10 CPU seconds at tt), and the model scales each pump side's current in pulses by the slope between the two widths (p_pulse_up and the like, 0.79 to 0.82 at tt). The charge lost at each pulse's start is printed but not modelled, because a loss at every pulse would make a dead zone at lock that the fit does not show. The margins use the same scaled currents.

Agreement bench, worst per-cycle difference over the step size:

| Corner | Before: CI run of ee244ff | This bench with steady pump currents | This bench | Run |
|---|---|---|---|---|
| tt | 13.67% (band 11) | 9.96% | 4.52% (band 11) | agreement bench at tt on commit 4802408 |
| ss | 14.41% | 10.23% | 11.74% (band 6) | agreement bench at ss on commit 4802408 |
| ff | 16.07% | 9.05% | 2.96% (band 15) | agreement bench at ff on commit 4802408 |

The middle column is the model alone, run on the parameters and transistor step that the bench saved, with the four pulse scales set to 1. The rest of the change between the first two columns comes from the band curves, which now have three points (0.28, 0.47 and 0.67 vdd) in place of five, and from the lag fitted to the kick. At tt the model's first cycle after the step is now 415.0 MHz against 413.4 MHz on transistors.

At ss the gap is not closed. The pulses there deliver 0.72 to 0.76 of the steady current, and with that the model's first cycle (412.1 MHz) meets the transistors' (411.2 MHz), but from the third cycle on the model runs behind them, and seven cycles after the step it reaches 455.3 MHz where the transistors overshoot to 457.8 MHz. The integral pump at its steady current would give 9.26%, and the control lag left out 13.18%, so neither accounts for the gap, and its cause is still open.
