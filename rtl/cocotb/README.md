# cocotb harness

The harness closes clodra_logic around the loop model (model/loop.py) in Icarus. The testbench top (clodra_tb.sv) instantiates the logic, packs its outputs into one word and plays the model's pins back into it. cocotb drives the 50 MHz reference and steps the model once a reference cycle. Every run uses a timescale of 1ns/1ps.

## Timing of one cycle

Reference edge k is at t_k. The model is stepped in one callback at t_k + 1 ns, and the testbench top schedules the pins from there, so each cycle costs one simulator trigger.

| Time | Action |
|---|---|
| t_k + 1 ns | logic outputs read and passed to `Loop.step` as the drive of step k |
| t_k + 1 ns + t | tap toggles of step k, at each time t the model returns |
| t_k + 12 ns | pol and lwin of step k, sampled by the logic at t_{k+1} |

The tap is played 1 ns late because the model's cycle has already begun when its step returns. A constant delay on the tap path changes no count. The testbench top can also add a fixed tap delay (`tap_shift_ps`), which the band search cases use to sweep the tap phase against the count window.

The testbench top also brings out three internal signals for the bench's checks (`probes`): the sequencer's modulus, whether the ramp drives the modulator, and the sequencer's no_band state.

Register writes and reads go through the same bus as the product: a write holds `we` for one cycle, and a strobed read of status clears its sticky bits at the next edge.

## Logic bench

`python3 rtl/cocotb/run.py logic` first runs the logic's reset test (`make -s -C rtl reset`) and then two builds of the logic, each with its own cases. Both builds take the logic's own drift guard (G_PERMILLE, 65). The model uses typed parameters (`nominal_params`, and `low_gain_params` in logic_cases.py) at the gain extremes below, with the band tops given by each case (band 0 fastest).

| Build | K_vco scale | Ramp LSB scale | Band span, 0.28 to 0.67 vdd |
|---|---|---|---|
| gain_high | 1.3 | 1.25 | 1.58, exponential bands at K_vco/f = 0.65/V |
| gain_low | 0.7 | 0.75 | 1.57, the smallest measured span |

An exponential band of span 1.57 has K_vco/f = 0.64/V, so the low-gain bands are not exponential. They keep K_vco/f at 0.35/V (280 MHz/V at 800 MHz) from 0.32 to 0.67 vdd, where the 750/800 MHz ramps run, and make up the rest of the span between 0.28 and 0.32 vdd. The model has no drift in these runs.

The reset test (rtl/tb/tb_clodra_reset.sv) runs the logic around an ideal ring that follows the band, the presets and the modulus, with lwin clean and pol from an LFSR. It drives bus writes and reads on every cycle, runs past the 800-cycle pump wait into calibration ramps and a band change, asserts reset again between clock edges in mid-run, and then starts the calibration of every pair. Every output bit is sampled on both clock phases of every cycle. The test stops with a fatal error, so vvp and make exit non-zero, when any output bit was unknown or when it never reached ramps after the pump wait. The bench reads reset_unknowns and stops when the exit status and the count disagree.

| Case | Build | What is run | Checked |
|---|---|---|---|
| tap_stopped | high | dead ring from reset, then a ring that starts after its restart | one restart, then no_band with the output off, and lock after a restart that works |
| band_thresholds | high | 750/800 tops at the threshold -9.5, 0 and +2.6 MHz with four tap phases, and 400/450 tops at -5 to +25 MHz with two | chosen band has 10 MHz spare beyond g at both ends, no false no_band |
| trim_from_reset_high, _low | both | cold start, then 800, 750, 800, 750, 800 MHz | nothing above 806 MHz with the output on, no eor or no_band, the last 750 to 800 MHz ramp within 0.75% |
| trim_pinned | low | pair 750/800 written to 250 with code 289 needed, then ramps | entry stops at 255 and eor is set |
| every_band_slow | high | band 0 tops at 736 MHz | band 0 counted at W = 16 (count within 1.5 of 117.8), no_band, output off |
| relock_never_locks | high | lwin held dirty | no_band 200 cycles after closure (-2 to +10) |
| no_band_calibration | high | slowest band tops at 560 MHz, calibrate after lock | no_band, not busy, output off |
| ramps_after_pump_wait | high | a move to 750 MHz and calibrate written right after the cold-start lock, then 750 to 800 MHz | busy during the wait, the first search inside the wait, the first ramp within 8 cycles of the later of the wait's end and the relock, calibration ramps in all eight pairs, calibrate cleared, lock at 750 MHz with the output on, then a ramp within 0.75% |
| ramps_400_450 | high | 400/450 ramps both ways with a 4 ns lock window | lock high through every ramp, loss_of_lock clear |
| ramp_lengths | low | ramps at L = 50 and 25 in turn, then a length whose code would pass 255 | pump on for L cycles with code trim x 25/L, refusal leaves L at 25 |
| loss_of_lock | high | after lock at 800 MHz, fb 10 ns late once, and in a second run the band in use 15% slower | lock falls, loss_of_lock set and held through the relock and cleared by the read that returns it, the output off within 3 cycles of lock falling, then lock and the output on again within 400 cycles |
| calibration_pinned | high | a move into the untrimmed 750/800 pair with the ramp pump at 0.1 of its LSB | busy clear within 255 ramps of 235 cycles, eor set, entry 255, at most 255 - seed + 1 ramps, the output off through the ramps and for 100 cycles after |
| window_and_delay | high | window 32 and delay 2, 1 and 0 written, a cold start and a move to 400 MHz searched at W = 32, then 750/800 ramps at each delay | readback, refusal of window 7 and 65 and delay 16, the chosen bands hold their pairs, the bottom count matches W = 32, the pump on 25 cycles and delay cycles later against bw_lo, each ramp within 0.75% plus the delay's share of the slope, nothing above 806 MHz at delay 0 |
| refused_writes | high | targets 17 and 7, ramp length 0, a trim write during a ramp | refused bit set, no register or output changed |
| aborted_ramp | high | pair 750/800 calibrated, at 800 MHz target 15, control 0x08 ten cycles into the ramp, then 0x09 | n at 15 for 400 cycles after the relock, lock without loss_of_lock or no_band |
| length_at_ramp_start | high | at 750 MHz target 16, then ramp_length 50 after 0 to 3 idle bus cycles, and back at L = 25 | nothing above 806 MHz with the output on, lock at n = 16, the ramp pump on 25 or 50 cycles at trim x 25/L for the length it ran |
| clipped_code | low | length 10 with the seeds, trim entries 110, 103 and 102 for pair 750/800, ramps with the output off at a pump that needs code 270, then trim 200 at L = 25 and length 19 after 0 to 2 idle bus cycles | length 10 taken, 110, 103 and length 19 refused with nothing changed, 102 taken, eor set with the entry kept at 102 |
| search_near_reach | high | the band counted coarse at the first step (band 8) or the second (band 4), or band 0 with every other band slow, topping at 860, 870 or 880 MHz, eight tap phases each; faster bands fail the 750/800 bottom check | the band at closure, or no_band, is the one that the band plan's search in whole counts gives at every tap phase |
| manual_band_busy | high | manual band written 20 cycles into the cold-start search, then set and cleared once locked | refused during the search with control unchanged, lock at 800 MHz in the band the search gives, both writes taken once idle |

Every case whose ramps are checked also reads all eight trim entries before and after each ramp. Only the ramp's own entry may change.

These rules are held on every cycle of every case, and each counts as one check in a case where it applied:
- lock and out_en are low while pfd_en is low or a preset is on
- out_en rises only with lock high in that cycle or the one before
- rup, rdn and bw_lo stay low for 800 cycles (16 us) after bias_en rises, which covers the ramp pump's start-up with margin
- the output comes on within 500 ppm of n x 50 MHz, the divider's modulus in that cycle
- the output is within 394 to 806 MHz on every cycle that it is on, except in trim_pinned, whose ramp pump is a fifth of its LSB so that its ramps miss by design (it reaches 811 MHz)
- outside a ramp, n equals the sequencer's modulus two cycles earlier, the modulator's latency, with the cycle before that outside the ramp too
- no output bit is unknown after reset release

A case that fails is printed as `miss: CASE: REASON` and the bench goes on. The last three lines are `failures`, `checks` and `reset_unknowns`. The reset test counts as one check, and as one failure when it reports an unknown output. The bench exits non-zero only when it could not run to its end.

## Figure runs

`python3 rtl/cocotb/run.py figures --params FILE --out RESULT.json [--temp T]` runs one sequence on the parameters that the model bench measured:
1. cold start to 800 MHz, timed from reset release to the first cycle with lock and the output on
2. calibration of every pair on command, written at once, so its first ramp waits for the end of those 800 cycles
3. a walk from 800 down to 400 MHz and back, one step at a time, then 800 to 400 and 400 to 800 MHz
4. for a pair that saw no ramp in the walk, a move from above into the pair and a ramp down and up, and where that still gives no ramp (800 to 750 MHz is a ramp in the band of 750/800), a jump up from two below into the pair and a ramp up and down
5. 800 to 750 and 750 to 800 MHz, the last being the row's ramp

A move that opens the loop is a band change. Its figure is the mean clk_out frequency over the cycles that start 4 to 5 us after the write edge, with a cycle counted as 0 Hz while the output is off. A ramp's figure is the worst per-cycle error, in % of the commanded frequency, over the L cycles in which the ramp pump runs with the output on. The command over cycle k of the ramp is its mean, f_from + (f_to - f_from)(k + 0.5)/L. A figure that misses its limit is listed in `failures` with the rest still measured. A figure that could not be measured is null.
