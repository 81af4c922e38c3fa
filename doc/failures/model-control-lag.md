# Model: the ring's control lag does not explain the step disagreement

## What was run
The loop model ran ahead of the transistors by about 0.4 reference cycles on the 400 to 450 MHz step of the agreement bench. We suspected a low-pass between vc and the ring current, formed by the large output mirror of vco_ctrl and the MIM capacitor on vring, which the model did not have.

The model bench now steps vc by 20 mV at 0.47 vdd in band 8 on the real bias, vco_ctrl, ring and ring buffer (deck mp_lag). The rising edges of the buffered clock are fitted as ring phase with a first-order lag and a pure delay. The loop model then carries the fitted time constant (vco_tau_s) as a state between vc and the band curves, and its margins include the pole and the delay (vco_delay_s).

## What was seen
| Corner | Source | vco_tau_s (ns) | vco_delay_s (ns) | Step (MHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | agreement bench at tt, mp_lag (schematic) | 2.42 | 0.69 | 6.32 | 6 |
| ff | agreement bench at ff, mp_lag (schematic) | 1.85 | 0.56 | 8.28 | 13 |
| ss | mp_lag alone on the netlist of an earlier agreement build at ss (schematic) | 3.22 | 0.74 | 4.79 | 9 |

The fit leaves below 1e-4 cycles rms at every corner. Window averages of the node voltages at tt put about 1.5 ns of the lag on the mirror gate (sum), which carries the gates of XMD and XMO, and about 1 ns more on vring behind XCR.

The lag is real but short, and it does not close the gap. On the same transistor step (agreement bench, whole deck, schematic) the model gives:

| Corner, C2 | Model | step_error_pct | Worst cycle |
|---|---|---|---|
| tt, 2.0 pF | no lag | 15.27 | 2 |
| tt, 2.0 pF | measured lag, 2.42 ns | 14.82 | 3 |
| tt, 2.0 pF | 4.85 ns, for comparison only | 14.42 | 3 |
| tt, 2.0 pF | 8 ns, for comparison only | 14.83 | 4 |
| ff, 2.0 pF | no lag | 18.81 | 2 |
| ff, 2.0 pF | measured lag, 1.85 ns | 19.72 | 2 |
| ff, 1.4 pF | no lag | 16.23 | 2 |
| ff, 1.4 pF | measured lag, 1.85 ns | 18.41 | 2 |

The measured-lag rows are the bench's own figures. The other rows come from the model alone, run on the parameters and transistor step that the bench saved, with vco_tau_s and vco_delay_s changed.

The disagreement is already in the first cycle after the step. At tt the transistors rise by 10.8 MHz in it and the model by 15.6 MHz with the measured lag. An 8 ns lag would bring the model's first cycle to 11.6 MHz, but it then overshoots later and the worst difference stays near 15%. At ff the lag moves the model's second cycle further ahead, so the error grows.

## Outcome
- The measured lag stays in the model, because it is a measured property of vco_ctrl and the ring. Its cost in phase margin and the C2 change that answers it are described in "Loop: phase margin under 45 degrees at tt once the oscillator's control lag is modelled".
- The agreement at ff is 1.6 points inside its 20% limit with the lag and C2 of 1.4 pF. The tt and ss runs have not been repeated with the smaller C2.
- The cause of the step disagreement is still open. The first-cycle gain of the loop (pump charge on short pulses, PFD reset and the divider's edge timing) has not been compared between model and transistors.
