# Model: the pumps deliver about 80% of their static current in short pulses

## What was run
In the clean-clone CI run of commit ee244ff the model ran ahead of the transistors on the agreement bench's 400 to 450 MHz step, and model_agreement stood at 13.67, 14.41 and 16.07% at tt, ss and ff against its 20% limit. The agreement bench, rerun alone at tt on commit 3fbd0d1, gave 13.67% again: the transistors rose 13.3 MHz in the first cycle after the step and the model 19.1 MHz.

Two suspects were measured at tt in the model bench's run folder, on the corner's netlists (the extracted ring and the schematic of the other blocks):
- the charge of short pulses. The real PFD drives the real charge pump with both outputs held at 0.47 vdd, and the reference and fb edges step through an aligned cycle and fb lags and leads of 1.25 and 2.5 ns, and in second runs at tt and ss lags of 4, 6 and 8 ns. The charge of each cycle, less that of the aligned cycle, is set against the current of the pump's operating point with one switch held on, which the model used until now.
- the lag from a kick of vc. vc rises by 150 mV over 2.5 ns and decays over 11 ns, as the proportional pump's kick into C2 and R1 does, on the real bias, vco_ctrl, ring and ring buffer in band 8. The ring's edges are fitted with a first-order lag and a delay, with a quadratic curve of frequency against vc.

## What was seen
Charge of the proportional pump's up side at tt (steady current 82.6 uA at 0.47 vdd):

| fb lag (ns) | Charge beyond the aligned cycle (fC) | Steady current times the lag (fC) | Ratio |
|---|---|---|---|
| 1.25 | 74.4 | 103.3 | 0.72 |
| 2.5 | 158.7 | 206.6 | 0.77 |
| 4 | 265.9 | 330.6 | 0.80 |
| 8 | 532.8 | 661.1 | 0.81 |

From one width to the next the pump adds 67 to 71 uA, 81 to 86% of its steady current, and each pulse loses about 10 fC more at its start. The down side and the integral pump give the same shares (0.79 to 0.82). At ss the share is 0.755 up to 2.5 ns and 0.88 to 0.90 beyond (charges of 65.0, 130.5, 223.6, 345.3 and 469.3 fC at 1.25, 2.5, 4, 6 and 8 ns, steady current 68.8 uA), so there the current rises over the first few nanoseconds of a pulse. The cause inside the pump was not traced.

The kick gave a time constant of 2.09 ns and a delay of 0.65 ns at tt, against 2.18 and 0.67 ns from the 20 mV step of the same bench on the same netlist. The lag is linear over the kick and does not explain the gap.

## Cause
The model took each pump's current from an operating point with its switch held on, a state that the loop never holds for more than a few nanoseconds. In the pulses of a step the pumps deliver about a fifth less, so the model's proportional kick and its integral charge were both about 20% too large.

## Fix
The model bench and the agreement bench measure the charge of pulses of 1.25, 2.5 and 6 ns on each side of both pumps through the real PFD (deck mp_charge, 10 to 16 CPU seconds). The model gives each pump side's current in a pulse two shares of its steady current: the charge of the 2.5 ns pulse over the steady current's for the first 2.5 ns (p_pulse_up and the like), and the added charge of the 6 ns pulse for the rest (p_pulse_late_up and the like). The margins use the early shares. A first version scaled the current by the slope between 1.25 and 2.5 ns alone, and before that a dead time at each pulse's start was tried, which made a dead zone at lock (every band change ended 25 ppm off in the model bench at tt).

Agreement bench, worst per-cycle difference over the step size:

| Corner | CI run of ee244ff | Steady pump currents | One share (slope from 1.25 to 2.5 ns) | Early and late shares | Band |
|---|---|---|---|---|---|
| tt | 13.67% | 9.96% | 4.52% | 5.59% | 11 |
| ss | 14.41% | 10.23% | 11.74% | 7.83% | 6 |
| ff | 16.07% | 9.05% | 2.96% | 6.50% | 15 |

The one-share column is the agreement bench on commit 4802408 and the last column the agreement bench on commit ccbf83a. The steady-current column is the model alone, run on the parameters and transistor step that the bench on 4802408 saved, with every share set to 1. The rest of the change from the CI run to that column comes from the band curves, which now have three points (0.28, 0.47 and 0.67 vdd) in place of five, and from the lag fitted to the kick.

With both shares the model's first cycle after the step meets the transistors' at every corner (414.1 against 413.4 MHz at tt, 412.1 against 411.2 MHz at ss, 417.5 against 418.0 MHz at ff), and from the third cycle on the model runs behind them (at ss it reaches 455.9 MHz seven cycles after the step where the transistors overshoot to 457.8 MHz). In a rerun of the bench's step deck at ss that also saved vbuf, the buffer followed vint within 10 mV and the phase error peaked at 5.5 ns against the one-share model's 5.9 ns, but vc sat 125 mV above vbuf at the end of the run against 76 mV in that model, so the pumps still deliver more in the long pulses of the loop than the model gives them. That remainder is still open.
