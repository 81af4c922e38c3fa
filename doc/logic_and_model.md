# Logic and loop model

The logic runs the PLL from reset to a locked, enabled output and moves it between operating points.
It is synthesisable SystemVerilog in rtl/, one module a file, clocked by the 50 MHz reference. The
tap counter is the only other clock domain. The analog side of the loop is a sampled model in
model/loop.py, with parameters that the benches measure on the blocks at their corner, so that the
logic is run against the loop it will drive.

## Sequence

After reset the control register holds start and the output request, so the logic starts without a
bus write. The sequencer enables the bias and waits 1 us, enables the ring, and runs the band search
for the pair that the move heads into (750/800 MHz at a cold start). The search opens the loop,
presets vint to 0.67 vdd, sets the divider to 16 and counts both edges of the tap over four windows,
two of 8 cycles and then two of the window register W. A count of 8 cycles decides only when it
clears half the reach at W = 16 by a whole count either way (71 passes and 68 fails for 750/800 at
g = 6.5%), and a count in between is repeated at once for the same band at W. Band 0 is counted at
W when every count failed. A last count at 0.28 vdd checks the bottom of the band. The reach and
bottom limits are whole counts, and the band plan in the loop model follows the same search. The
loop is then closed from the preset nearest the target, and lock detection counts 64 clean cycles
of lwin from closure. The output is enabled only from the lock state.

A move to an adjacent operating point within the same band is a ramp of L reference cycles through
the modulator and the ramp pump, in ramp mode (bw_lo). Every other move searches and relocks. Ramps
wait until 800 cycles (16 us) after bias enable, because the ramp pump takes about 13 us to reach
its current (failure note cp_ramp-reference-start).

| Event | Result |
|---|---|
| zero count | ring restarted once, then no_band with the output off |
| every count failed | band 0 counted at W, then the bottom check, no_band if it fails |
| no lock 200 cycles (4 us) after closure | no_band with the output off |
| one dirty cycle after lock | lock cleared, sticky loss_of_lock (armed after the first lock of each closure), output off until lock is set again |
| pair used for the first time, or calibrate written | calibration ramps with the output off until the trim code has reversed twice |
| calibration ends with its entry pinned | eor, output held off until the next target or calibrate write |
| trim entry pinned at 0 or 255 and pushed further, or raised while the ramp's code is 255 | eor, entry unchanged |
| start cleared during a ramp | ramp stopped and the modulator cleared |

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | reference, 50 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| addr, wdata, we, re, rdata | | 4, 8, 1, 1, 8 | synchronous register bus; a read of status with re high clears its sticky bits |
| tap, pol, lwin | in | 1 each | divider tap (f/4 at N = 16), PFD polarity and lock window; pol and lwin each drive one standard-cell input over no more than the 10 fF of route (about 50 um) that the PFD netlist holds. The polarity flip-flop's latch drives pol without a buffer, and a much longer route leaves pol stuck low, so the gain trim does not converge. |
| bias_en, ring_en, pfd_en, bw_lo, pre_lo, pre_mid, pre_hi, rup, rdn, out_en | out | 1 each | to the analog top's pins of the same names |
| code, band, n | out | 8, 4, 5 | ramp-pump code, band, divider modulus (launched on the falling reference edge) |
| lock | out | 1 | lock flag |

## Registers

| Address | Register | Access | Fields and rules |
|---|---|---|---|
| 0 | control | rw | start (bit 0), calibrate, manual band, output request (bit 3); resets to 0x09; refused when it changes manual band while busy |
| 1 | target | rw | N, 8 to 16; a write starts the move |
| 2 | ramp_length | rw | L in reference cycles, 25 at reset; refused below 4 or where the largest trim entry scaled by 25/L passes 255; a length written as a ramp starts applies from the next ramp |
| 3 | band | rw | band in use; written only in manual band mode and not while busy |
| 4 | trim_select | rw | pair 0 (400/450) to 7 (750/800) |
| 5 | trim_code | rw | the selected pair's entry; seeded 74, 66, 60, 55, 50, 47, 43, 41; refused where the entry scaled by 25/L passes 255 |
| 6 | window | rw | W of the last two search counts, 8 to 64, 16 at reset |
| 7 | count | r | last tap count |
| 8 | status | r | lock (bit 0), loss_of_lock, no_band, eor, refused, busy, output_on (bit 6); loss_of_lock, no_band, eor and refused are sticky |
| 9 | delay | rw | two-point alignment, 0 to 15 reference cycles, 0 at reset |

A write that is out of range, a band or trim write while a ramp or search runs, or a change of
manual band mode while busy sets refused and changes nothing.

## Loop model

Each step of the model is one reference cycle, built from the events within it: the reference
and fb edges, the PFD's up and dn with the measured reset pulse, pump currents taken from their
measured tables against the output voltage (so mismatch and compliance are included), and the
filter solved exactly between events. The OTA copies vint to vbuf with its measured offset. The
ring frequency follows the measured band curves (five vc points a band) through the measured lag
from vc to the ring (a first-order lag and a delay), and the divider loads its modulus at each fb
edge. Presets, the ramp pump per code bit, the bias and ring start delays and the drift over
temperature of three bands are measured too. The lock window is the 4 ns design value, not
measured. `margins()` gives the crossover and phase margin of the linearised loop at 800 MHz with
the T_ref/2 sampling lag.

cocotb drives the logic in Icarus and steps the model once a reference cycle: the logic's outputs
are read 1 ns after the reference edge, tap toggles are played within the cycle, and pol and lwin
are driven at 12 ns for the logic to sample at the next edge.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| rtl | the logic bench: the reset test and the cases below, with fixed model parameters (typed design values) at the K_vco and ramp-pump LSB extremes | logic_failures, logic_checks, logic_reset_unknowns |
| model | block measurements at the corner, then the logic against the model: cold start, every band change, calibration and the 750 to 800 MHz ramp | cold_start, band_change, ramp_error, model_phase_margin, model_ramp_phase_margin |
| agreement | the same block measurements, then a 400 to 450 MHz step within one band on the corner's whole transistor deck and on the model | model_agreement |

The logic bench's cases, per-cycle rules and two builds are listed in rtl/cocotb/README.md. Both
builds use the logic's drift guard. The low-gain build's bands have the smallest measured span
(1.57) with K_vco at -30% over the range where its ramps run.

## Results

From the clean-clone CI run of commit 817f9da (`signoff run signoff/clodra.toml`, 2026-12-20 21:53
UTC). Block parameters come from the schematic at each corner, and every figure but the agreement's
transistor run comes from the model driven by the logic.

| Figure | tt | ss | ff |
|---|---|---|---|
| K_vco at 800 MHz (MHz/V), I_P (uA) | 574, 82.8 | 492, 69.0 | 572, 99.2 |
| lag from vc to the ring, time constant and delay (ns) | 2.42, 0.69 | 3.24, 0.74 | 1.85, 0.56 |
| crossover (MHz), phase margin (deg), normal mode | 3.66, 48.8 | 3.07, 50.0 | 3.75, 49.7 |
| crossover (MHz), phase margin (deg), ramp mode | 1.10, 50.8 | 0.91, 53.4 | 1.17, 45.7 |
| cold start to lock at 800 MHz (us) | 4.44 | 4.74 | 4.50 |
| worst band change, 4 to 5 us after the write (ppm) | 0.5 (550 to 500) | output off (800 to 400, no_band) | 0 |
| 750 to 800 MHz ramp after trim (%) | 0.53 | 0.44 | 0.56 |
| 400 to 450 MHz ramp (%) | 0.96 | 0.81 | 1.03 |
| model against transistors, 400 to 450 MHz step (% of the step) | 14.8 (band 9) | 13.7 (band 5) | 18.4 (band 14) |
| logic bench: failures, checks, reset unknowns | 0, 392, 0 | | |

- The row ramp_error is the last 750 to 800 MHz ramp, after the walk and the calibration. The
  bench also prints the worst of every ramp of each pair. The lower pairs are worse, as the kick
  of the modulator grows as 1/N, and 400/450 is above 0.75% at every corner. No row holds them.
- At ss no band holds the 400/450 pair with the 8% guard, so the 800 to 400 MHz move ends in
  no_band with the output off, and band_change is listed. The other eleven band changes at ss are
  within 15 ppm.
- The model runs ahead of the transistors in the first cycles after the step (plot
  doc/plots/agreement_tt.png). The measured lag from vc to the ring closes little of it (failure
  note model-control-lag), and the cause is not found yet.

## Run time

In the same CI run the signoff run took 2539 s of wall time and 284 CPU minutes, and the whole
.ci/run 43 minutes. The longest single bench run was the lock bench at ff, 1400 CPU seconds. The
model bench measured its parameters in 199 to 281 CPU seconds a corner, and the agreement bench
took 735 to 1121 CPU seconds a corner. An earlier CI run of the same circuits and benches (commit
b2e2a94) gave the same figures in 263 CPU minutes and about 40 minutes, so the CPU time moves by
about 8% from run to run on this machine.

The agreement bench's open-loop probe reads the output from 40 to 70 ns and stops at 70 ns, in place of
70 to 105 ns. In the probe of commit 6fbf170 at ff (band 15) the 400 MHz ring read 0.05 MHz above its 70 to
105 ns frequency over 40 to 70 ns. The step run still closes at 70 ns, because at 400 MHz the divider
gives its first fb edge only at about 58 ns (failure note agreement-step-close). Each corner was run on
commit b23a65a and on 6fbf170 by the bench in its own folder with signoff's ngspice start-up file, at a
load of 5 to 14 on this machine (extracted ring, schematic of the rest, whole deck against the model):

| Corner | probe_mhz | vc_trimmed_v | worst_cycle | step_error_pct | probe points | CPU s (params, probe, step) |
|---|---|---|---|---|---|---|
| tt, 6fbf170 | 399.530 | 0.8115 | 4 | 6.04 | 2878 | 76, 68, 178 |
| tt, b23a65a | 399.538 | 0.8115 | 5 | 5.98 | 1927 | 76, 62, 177 |
| ss, 6fbf170 | 398.935 | 0.6933 | 5 | 8.28 | 2780 | 64, 83, 174 |
| ss, b23a65a | 398.745 | 0.6939 | 5 | 8.24 | 1864 | 73, 117, 217 |
| ff, 6fbf170 | 398.617 | 0.7527 | 4 | 6.37 | 3066 | 108, 107, 348 |
| ff, b23a65a | 398.665 | 0.7525 | 4 | 6.23 | 2051 | 149, 86, 281 |

The probe takes a third fewer time points, and step_error_pct moved by 0.14 points at most. At tt the
differences at the step's fifth and sixth cycles lie within 0.15 MHz of each other, so worst_cycle moved
from one to the other. The CPU seconds moved more with the load than with the cut: the step run, which
is unchanged, took 281 and 348 s at ff.
