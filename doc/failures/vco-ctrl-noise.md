# Current source noise above -100 dBc/Hz at ss

## What was run
The current source bench (benches/vco_ctrl.py) through `signoff sim` at tt, ss and ff on the committed design, and hand `.noise` runs of bias and candidate current sources at the bench's 800 MHz point (vring and vc held there, current into vring as output, default solver). Each figure is converted with the ring's d f / d I that the bench measured at that corner on the extracted ring. The design before this work gave 58.2 pA/rtHz at 1 MHz at tt, -90.9 dBc/Hz with 6.90e11 Hz/A (same bench).

## What was seen
| Attempt | Change | Noise at 1 MHz | Source |
|---|---|---|---|
| 1 | separate self-biased CTAT and V-I mirrors of lvt PMOS at 3:1, L = 1 um | 25.6 pA/rtHz, -98.1 dBc/Hz at tt | hand .noise, 1.301 V, vc 1.001 V, 6.90e11 Hz/A |
| 2 | mirrors at 2:1, CTAT mirror at L = 1.35 um and a quarter less W/L | 20.6, 21.5, 20.7 pA/rtHz; -100.1, -98.25, -101.8 dBc/Hz at tt, ss, ff | bench at each corner, final design with Mse and the 5 pF on y |
| 3 | attempt 2 with both mirrors twice as long at the same W/L | 20.4 pA/rtHz, -98.5 dBc/Hz at ss | hand .noise at the bench's ss point (1.24 V, vc 0.953 V, 8.21e11 Hz/A) |
| 4 | attempt 3 with W/L cut to 0.6 | 18.6 pA/rtHz, -99.3 dBc/Hz at ss | same; the V-I output device has 0.41 V of Vdsat at 125 C and the top of the range, 4 mV short of saturation with vring at 1.3 V |
| 5 | attempt 3 with W/L cut to 0.8 | 19.6 pA/rtHz, -98.9 dBc/Hz at ss | same; the ring current at ss, -40 C and 0.67 vdd rose 4% above the compensated design, which moves the drift |
| 6 | CTAT mirror gate filtered by 1 MOhm of poly and 10 pF, shorted while en is low | 28.2 pA/rtHz, -95.7 dBc/Hz at ss, 107 pA/rtHz at 100 kHz | same |
| 7 | attempt 2 with the share's poly 1.25 times longer, a triode NMOS beside it and a quarter xhigh_po in the V-I resistor (drift design) | 20.60, 21.17, 20.91 pA/rtHz; -99.97, -98.54, -101.6 dBc/Hz at tt, ss, ff | bench at each corner on 03c0fa4; the 800 MHz point at tt moved to vc 1.036 V, where the ring gives 6.89e11 Hz/A against 6.78e11 |
| 8 | attempt 7 with the V-I mirror at W = 30 um, L = 2 um (same W/L) | 20.08 pA/rtHz, -100.19 dBc/Hz at tt | hand .noise at the bench's tt point of attempt 7; on the oscillator bench the drift at ff rose from 3.41 to 4.08% and K_vco at slow_cold from 519.9 to 539.8 MHz/V, because the output's lower conductance took away part of the tops' tilt, so it was dropped |
| 9 | attempt 7 on the new bias block, with the kick devices Mpd and Mpk at L = 4 um and 20 pF of PMOS gate from pq to vdd | 20.22 pA/rtHz, -100.1 dBc/Hz at tt; the tuning run at ss stopped with a time step too small at a vc step, twice | bench at tt and ss on the merged design; a breakdown by `.noise` at tt gave the kick path (ib, the bias core, Mq, Mpd, Mpk) about 4% of the current noise power at 1 MHz |
| 10 | attempt 9 with the capacitor as 20 pF of NMOS gate from pq to vss | 20.23 and 20.45 pA/rtHz; -100.1 and -98.82 dBc/Hz at tt and ss | bench at tt and ss on commit 7d515e6 |

In attempt 2 the diodes of the CTAT and V-I mirrors give 11.5 and 9.9 pA/rtHz at ss, the two output devices 7.2 and 7.1, Mc1 4.6, and the poly resistors most of the rest. Channel thermal noise is 90% or more of each device's share at 1 MHz.

## Cause
At 1 MHz the noise is the channel noise of the mirrors, which grows with their gm and, on the diode side, with the mirror ratio. The ratio was cut from 10 to 2, which costs about 0.35 mA of supply against the 2.5 mW power row; a lower gm/Id needs more Vdsat than the output devices have between vring and vdd at ss and 125 C; and a filter on the mirror gate adds its own resistor's noise below its corner, where the loop's jitter band lies. ss needs 17.5 pA/rtHz, because the ring's gain there is 8.06e11 Hz/A against 6.78e11 at tt.

## Fix
None kept. Attempts 7 to 10 were made on the drift design, which was taken back with its kick filter
(commit b8dc046, failure note vco-drift-share-state). The current source is again the design of attempt 2.
On the new bias block the current source bench gave -100.1 dBc/Hz at tt, -98.2 at ss and -101.8 at ff
(commit bdc01c4 of the bias work). ss stays listed in signoff/pending. The kick filter alone (long kick
devices and an NMOS gate capacitor on pq) has no effect at DC and cut the current noise at tt by about 2%,
so it can return with a current source whose share has a single state. Source degeneration of the mirrors,
about -99.9 dBc/Hz at ss by estimate with 0.25 V across the resistors, was not tried, because the output
mirrors do not have 50 mV beyond Vdsat at ss_low_rc even without it (failure note
vco-ctrl-output-headroom).
