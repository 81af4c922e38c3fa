Design review
=============

The plan was reviewed twice before design work, by working concrete cases through it on paper. The
first review gave R1 to R11 and changed the architecture. The second review gave S1 to S6, which
were then checked against the design by the shortest simulation that shows each, where the part
exists. A third review, after the first loop closed on transistors, gave T1 to T11, and a fourth, of the drawn
ring and the logic, gave U1 to U16. A fifth, of the whole IP at the crossings of the specification's
ranges, gave V1 to V7 on the analog side, V8 came from tracing one of its failures, and V9 is a load limit
at the logic's inputs. The table keeps each finding, its severity, the fix and what covers it now. "Not built yet"
names the row of the pending list that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - A symmetric pseudo-differential ring latches in a common-mode state from 0 V, so every
       count reads zero and the search ends in no_band.
     - Stage 0 is held apart while en is low, the keepers are sized so that the latched state is
       unstable, and a zero count restarts the ring once.
     - Bench ring_start (from 0 V with the real bias, and from a latched .nodeset) at every
       corner. Logic bench case tap_stopped (one restart, then no_band).
   * - R2
     - blocking
     - Bias spread, temperature and extraction shrink the band bank until band_low or band_high
       fails at a corner.
     - Bank of at least 3.6:1 with schematic wire loads, ib_vco within 10% over temperature, and
       a design target of 375 to 825 MHz at every corner.
     - Bench vco rows band_low, band_high, vco_bank_ratio, and bench bias row bias_vco_tc at
       every corner, on the extracted ring. At the crossings the bank ratio is 3.88 or more (run of
       6f5bc11, note Block benches at the crossings).
   * - R3
     - serious
     - With the PFD disabled the lock counter counts clean cycles, so lock is asserted during the
       search and the output is enabled on a wrong frequency.
     - Lock count held clear while pfd en is low or a preset is on, lwin from the PFD, and the
       output enabled only from the lock state.
     - PFD bench (lwin and pol at lead and lag). The logic bench checks on every cycle that lock and
       the output enable are low while pfd en is low or a preset is on, and that the output comes on
       only within 500 ppm.
   * - R4
     - serious
     - Counting one tap edge gives 12.5 MHz a count, so a band with a few MHz of spare passes or
       fails the search at random.
     - Count both tap edges (6.25 MHz a count) with one count of guard at each end.
     - Divider bench (tap is f/4 at N = 16). Logic bench case band_thresholds, with band tops near
       both thresholds and the tap phase swept.
   * - R5
     - serious
     - With 80% of the ring current fixed a band spans at most 1.25:1.
     - Fixed share at most 65% at the band top, so each band spans 1.4:1.
     - Bench vco row vco_band_span at every corner.
   * - R6
     - blocking
     - A band-by-band search needs ten counts for a 400 to 800 MHz move.
     - Every band change runs the 4-count binary search.
     - Model bench row band_change at every corner.
   * - R7
     - serious
     - One shared trim code gives 1.9% ramp error on the low pair.
     - One code per pair, LSB 50 nA, seeded in proportion to 1/f (8 bits since T10).
     - Bench cp_ramp (monotonic, LSB, leakage). The logic bench checks that a ramp changes only its
       own trim entry, and the model bench prints every pair's ramp error.
   * - R8
     - serious
     - Ramps before the trim converges overshoot with the output on.
     - Calibration ramps with the output off, eor checked before enabling it.
     - Logic bench cases trim_from_reset_high and trim_from_reset_low (nothing above 806 MHz with the
       output on, at the K_vco and LSB extremes).
   * - R9
     - serious
     - Transistor loop runs take 30 to 60 minutes a corner at 150 points a cycle.
     - Start close to lock and time each run. The full run still took 45 to 65 CPU minutes, so the
       specification's split runs replace it: a settling run with the oscillator and divider behavioural,
       and ten reference cycles with every block on transistors.
     - The lock bench prints the CPU time of each of its runs, and CI logs them with the wall and CPU
       time of the signoff run.
   * - R10
     - serious
     - Margin and bandwidth spread were understated, so the ring noise budget is too loose.
     - Ring noise at most -94 dBc/Hz at 1 MHz, jitter budgeted at the lowest loop gain.
     - Jitter bench row jitter at every corner, integrated at bw_lo, the lowest bandwidth (note Jitter
       estimate). The estimate is 7.7 to 10.7 ps in the bench's signoff sim runs of 9d28f7e.
   * - R11
     - minor
     - Ramp mode lowers the crossover to 0.5 to 0.8 MHz with 37 to 47 degrees.
     - Kept, and the margin is printed per corner by the model.
     - Model bench row model_ramp_phase_margin (at least 35 degrees) at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - A band chosen at -40 °C with 2% spare can fall about 12% as the die heats, so holding
       800 MHz needs vc near 1.35 V, beyond the range where the pumps match.
     - Budget temperature drift into the band choice, and choose the band that centres the pair.
     - Oscillator bench (search at one end of the temperature range, hold at the other; a bench of
       its own, vco_drift, until the fourth review) with rows vco_drift_high and vco_drift_low. The case held in a changed form: this ring runs faster hot,
       so the failing direction is a hot search held cold (0.695·vdd at tt for 800 MHz), and at ss
       no band reaches 800 MHz at -40 °C. With the compensated vco_ctrl (T1) both rows are met at
       every corner in the CI run of ee244ff: 0.57 vdd at most and 0.39 vdd at least.
   * - S2
     - serious
     - When N crosses 15/16 or 7/8 a bypassed 2/3 cell that keeps toggling returns in a state
       that depends on history, so the first period at the new N can miscount.
     - Each bypassed cell is held in its start-of-period state.
     - Fixed. Bench divseq changes N every period across 7/8 and 15/16 and checks each period's
       count (row div_seq_errors, 0 at every corner). A copy without the hold gave 11 wrong
       periods, the first an N = 16 period of 8 cycles.
   * - S3
     - serious
     - The lock window sees only lagging feedback, so a ring held fast at its lower vc limit
       reads as clean for most cycles and lock is declared on an unlocked clock.
     - lwin is also set when a copy of dn delayed by the window is high at the ref edge.
     - Fixed in the PFD. Bench pfd checks lwin and pol at leads and lags of 100 ps, 3 ns and 8 ns
       (rows pfd_lwin_errors and pfd_pol_errors, 0 at every corner). The logic bench runs the lock
       detector that reads lwin.
   * - S4
     - serious
     - After a band change the output is still disabled at 4 us, because 64 clean cycles are
       needed before it is enabled, while the row reads the oscillator's frequency.
     - The row is measured at clk_out with a disabled output counted as a failure. The 24 clean
       cycles of the first fix were replaced by 64 after every closure (T9), and the search was
       shortened instead (T3).
     - Model bench row band_change at every corner.
   * - S5
     - serious
     - The ramp pump's trim code is right only for the ramp length it was trimmed at.
     - The applied code is scaled by 25 over the length, the stored entry stays referred to 25
       cycles, and lengths that need a code above 255 are refused.
     - Logic bench case ramp_lengths (two lengths in turn, then a refused one).
   * - S6
     - serious
     - A correct 400 to 450 MHz ramp leaves fb up to 2.15 ns late, so a 2 ns lock window clears
       lock and stops the tile clock.
     - The lock window is 4 to 6 ns at every corner.
     - PFD bench rows pfd_window_min and pfd_window_max at every corner. After two RC delays that
       spread too far over the corners, the window is a gate capacitor charged by a current from a
       reference inside the PFD, 4.45 to 5.65 ns at tt, ss and ff in development runs. At the
       crossings it left the range, and the present RC delay with a copy of the reference current
       gives 4.15 to 5.75 ns at the four crossings (run of 6f5bc11).
       The logic bench case ramps_400_450 runs both ramps with a 4 ns window and checks that lock
       holds and loss of lock stays clear.

Review after the first closed loop
----------------------------------

T1 to T5 and T11 were found by reading the first loop's netlists, waveforms, failure notes and run
times, and T6 to T10 by working the revised plan through by calculation. Figures below name their
run: "development run" is `signoff sim` of one bench at one corner on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - blocking
     - The ring runs 7 to 26% faster hot than cold at fixed vc and band, so a band searched at one
       end of the temperature range cannot hold its pair at the other without a new search.
     - Ring current compensated so that a band moves at most g (8%) over temperature, and the
       search keeps g in hand at both ends of the pair.
     - vco_ctrl takes a CTAT share (Vgs over a poly resistor) in place of its fixed share, so the
       worst drift is 5.1% (ss) and g is 6.5% (G_PERMILLE, 65). Rows vco_drift_band,
       vco_drift_high and vco_drift_low, met at every corner on the extracted ring in the CI run of
       ee244ff; logic bench case band_thresholds checks both ends of the search.
   * - T2
     - serious
     - At ss the bands top out 12% above 800 MHz on the schematic, and at ss, 1.71 V and -40 °C no
       band reaches 800 MHz. Extraction takes 20 to 55% of the ring's speed.
     - 15% of speed beyond 825 MHz at ss and at slow and cold on the schematic, and the loop
       redesigned from the extracted gain.
     - The ring is drawn and extracted, and its band 0 ran faster than the schematic with wire
       estimates, so no margin was lost. Drift bench row band_high_guard (fastest top at 0.67 vdd
       against 800 (1 + g) + 16.25 MHz at -40 and 125 °C): 152 MHz or more in the CI run of ee244ff.
       The loop kept its filter, because K_vco stayed at 483 to 498 MHz/V.
   * - T3
     - serious
     - With the output enabled only after the lock count, the band change budget had 3% in hand.
     - First two search steps at W = 8 with a coarse count of guard, the last two at W = 16.
     - Built in the logic (logic bench case band_thresholds) and held by the model bench row
       band_change at every corner.
   * - T4
     - serious
     - The 90-cycle transistor lock run took 45 to 65 CPU minutes, and the whole .ci/run 47 to 75
       minutes of wall time.
     - The specification's split runs for the lock, shorter pump and divider benches, and one
       ngspice runner that reports each run's CPU time.
     - CI prints the CPU time of every bench run that reports it and the signoff run's wall and
       CPU time. In the CI run of 817f9da the signoff run took 2539 s and 284 CPU minutes and the
       whole .ci/run 43 minutes; the longest bench run was the lock bench at ff (1400 CPU
       seconds), and the pump bench's 13 runs took 137 to 196 CPU seconds each. With the drift
       bench and the extracted ring, the CI run of ee244ff took 363 CPU minutes and 56 minutes of
       wall time, the vco bench at ff 1535 CPU seconds, and the lock bench at ff ran past its
       30-minute time-out. Open again and listed (ci_time).
   * - T5
     - minor
     - The oscillator bench loaded the ring buffer with 10 fF stand-ins for the divider and
       output buffer.
     - The real divider (N = 16) and output buffer with its 0.5 pF are the load of the 800 MHz run.
     - Rows ring_buf_duty_low, ring_buf_duty_high and ring_buf_power of bench vco. In development
       runs the duty moved by 0.1% and the buffer's power fell by 8%, because the stand-ins were
       heavier than the real inputs.
   * - T6
     - blocking
     - The search takes the lowest band whose top reaches, which can lie one band step above the
       threshold, and its bottom can then miss the lower end of the pair, giving no_band.
     - Every band's span at least its step times the pair's threshold ratio, and a vco bench row
       with the searched band's bottom-check margin for every pair.
     - Rows vco_search_margin (corner temperature) and vco_search_margin_temp (-40 and 125 °C),
       16 MHz or more in the CI run of ee244ff; spans are 1.57 to 1.66 against steps of 1.12 to 1.17.
       band_change is met at ss (7.7 ppm).
   * - T7
     - blocking
     - The search cannot know the temperature, so the bands must cover 351.75 to 880.25 MHz at
       g = 8% at every corner and temperature, not 375 to 825 MHz.
     - Coverage targets follow from g, on the extracted ring at every corner and crossing.
     - Drift bench rows band_low_guard and band_high_guard on the extracted ring, at -40 and 125 °C
       with each corner's process and supply; the smallest margin is 16 MHz (ff, bottom) in the CI
       run of ee244ff. At the crossings (run of 6f5bc11) both guards hold, but at ss with low
       passives and -40 °C the searched bands of 400/450 and 450/500 MHz miss their bottom checks by
       up to 5.6 MHz, and at ff with 1.89 V a band drifts 7.4%; both are listed (failure note
       vco-crossing-span).
   * - T8
     - serious
     - With every band too slow, band 0 is taken uncounted, vc rails, lock never sets, and the
       sequencer stays busy with no_band clear.
     - Band 0 is counted when every count failed, and a relock that has not locked 4 us after
       closure ends in no_band.
     - Logic bench cases every_band_slow and relock_never_locks.
   * - T9
     - serious
     - With a 4 ns window a relock from a few percent off stays clean from closure, so 24 clean
       cycles enable the output up to 4000 ppm off.
     - 64 clean cycles after every closure.
     - The logic bench checks on every cycle that the output comes on only within 500 ppm of the
       divider's ratio, and the model bench row band_change holds the relock time.
   * - T10
     - serious
     - The 400/450 pair needs ramp code 141 at the K_vco and LSB extremes, beyond a 7-bit code.
     - 8-bit ramp code with LSB 50 nA, and lengths that need a code above 255 refused.
     - Bench cp_ramp over all 256 codes at every corner and in ten mismatch samples (rows
       cp_ramp_nonmono and cp_ramp_nonmono_mismatch), and logic bench cases trim_pinned and
       ramp_lengths.
   * - T11
     - serious
     - The ss lock transient overshot 55 to 60% against 25% at tt, which read as a low phase margin.
     - The model measures the loop at each corner, including the lag from vc to the ring frequency
       (2 to 3 ns and a 0.6 to 0.7 ns delay). With that lag the margin at tt fell to 43.8 degrees,
       because the measured K_vco (574 MHz/V) puts the crossover at 3.6 MHz, so C2 was cut to 1.4 pF
       to keep its pole at four times the crossover (failure note loop-phase-margin-lag). In the CI
       run of 817f9da the margin is 48.8, 50.0 and 49.7 degrees at tt, ss and ff, and 50.8, 53.4 and
       45.7 in ramp mode. The overshoot itself comes from the start of the settling run: at ss the
       preset from the tuning fit runs 9.3 MHz fast on the whole deck (809.3 MHz in the probe), so
       the loop starts with a frequency error as well as the 1.5 ns phase step. In a development run
       the model with those two starting errors overshot 51% at ss and 22% at tt.
     - Model bench rows model_phase_margin (at least 45 degrees) and model_ramp_phase_margin (at
       least 35 degrees) at every corner.

Review of the drawn ring and the logic
--------------------------------------

U1 to U16 came from reading the design with the drawn ring: the lock bench's decks and tuning runs
from a clean-clone CI run, the extracted ring's netlist, vco_ctrl with DC, speed and noise runs, and
the RTL with each logic case tried on a copy in Icarus. U13 to U16 came from working the revised band
search and CI budget through by calculation. "Logic bench" is the cocotb bench (`rtl` bench); each of
its new cases was first run on the logic as it stood, and the failing run is in the failure note named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - The lock bench took the slowest band whose top passed 816.25 MHz, the search the slowest whose
       top reaches the guarded threshold, so at tt the bench locked in band 4 at 0.64 vdd while the
       search takes band 3.
     - One function in the loop model's band plan runs the search as the logic does, in whole counts
       at the worst tap phase with the coarse counts, the recount and band 0 at the fine window. The
       lock, oscillator, current source, model and agreement benches all take their band from it.
     - pytest cases that fail on the old thresholds (test_bandplan, test_lock_bench); the lock bench
       prints the search's counts and fails unless its band is the search's.
   * - U2
     - blocking
     - With the extracted ring the lock bench at ff ran past its 30-minute time-out, the vco bench at
       ff took 1609 CPU seconds and the signoff run 363 CPU minutes.
     - The hold run's operating point at ff failed and fell back to a 10 us transient; every node of
       the transistor decks now has a 1 TOhm shunt and the decks start with the ring off (failure note
       lock-hold-ff-time). The lock bench tunes only the bands the search counts; the oscillator
       bench steps every band through one transient per vc level and temperature and takes in the
       drift bench; the model and agreement benches measure curves only for the bands in use; the
       pump offset comes from one run that moves fb by a behavioural loop.
     - CI prints the CPU time of every bench and of the signoff run. In the clean-clone CI run of
       a26bd5c the signoff run took 156 CPU minutes and .ci/run 1426 s; the lock rows are met at
       every corner, the lock bench at ff taking 917 CPU seconds.
   * - U3
     - serious
     - A ramp stopped by start going low left the modulator's first accumulator set, so n dithered by
       one in about a quarter of later cycles at an integer operating point.
     - The modulator is cleared on every way out of a ramp.
     - Logic bench case aborted_ramp and the rule that n equals the sequencer's modulus on every cycle
       outside a ramp (failure note rtl-aborted-ramp-modulator).
   * - U4
     - serious
     - A ramp_length write on the edge where a ramp starts was taken with the old length's code, and
       a 750 to 800 MHz ramp reached 819.8 MHz with the output on.
     - A length write is held off while a ramp start is pending and applies from the next ramp.
     - Logic bench case length_at_ramp_start and the rule that the output stays within 394 to
       806 MHz on every cycle it is on (failure note rtl-length-at-ramp-start).
   * - U5
     - minor
     - A length of 10 and a trim entry of 110 were both accepted, and the code clipped at 255 without
       eor.
     - A length or trim write whose scaled code passes 255 is refused; a raise that meets a clipped
       code sets eor.
     - Logic bench case clipped_code (failure note rtl-clipped-code).
   * - U6
     - serious
     - A coarse count accepted a band only with a whole coarse count to spare, so a band topping at
       870 MHz for 750/800 was rejected at some tap phases and cold start ended in no_band.
     - A coarse count decides only when it clears the reach by a whole coarse count either way, and
       within one count the band is counted again at once at the fine window.
     - Logic bench case search_near_reach with the tap phase swept (failure note
       rtl-coarse-count-near-reach).
   * - U7
     - minor
     - Manual band mode written during a search froze the trial band, and the loop closed on it.
     - A change of manual band mode while busy is refused.
     - Logic bench case manual_band_busy (failure note rtl-manual-band-while-busy).
   * - U8
     - serious
     - At ss, 1.71 V and -40 °C the CTAT follower had 6 to 26 mV of Vds against 132 to 314 mV of
       Vdsat, and the V-I mirror left saturation above 0.57 vdd.
     - vco_ctrl takes its current from two lvt PMOS mirrors at 2:1, with a self-biased CTAT share
       that runs with the bias and reaches the ring through a switch.
     - Current source bench row vco_ctrl_headroom (at least 50 mV beyond Vdsat over 0.28 to
       0.67 vdd at -40 and 125 °C) at every corner; the drift rows with five mismatch samples at tt,
       once outside CI (oscillator note).
   * - U9
     - serious
     - The logic bench never checked loss of lock, n outside ramps or a pinned calibration's exit,
       and the reset test stopped before the pump wait and exited 0 on unknowns.
     - New cases loss_of_lock, calibration_pinned and window_and_delay, and a reset test that runs
       3521 cycles past the pump wait with bus traffic and a second reset and stops with $fatal on
       any unknown output. The two cases found that the output stayed on through a slip and came
       on after a pinned calibration; the output now follows lock and stays off after a pinned exit.
     - Logic bench (failure notes rtl-output-on-after-loss-of-lock and
       rtl-output-on-after-pinned-calibration); row logic_reset_unknowns.
   * - U10
     - minor
     - Model parameters were labelled schematic although the model bench ran the extracted ring.
     - Every bench output, row text and plot of the lock, model and agreement benches says extracted
       ring, schematic of the rest, and which blocks are behavioural in the settling run.
     - The README's results table and plot table.
   * - U11
     - minor
     - The hold run's start offset was never checked.
     - Rows hold_start_low and hold_start_high hold the measured hold_start_ps within 240 to 360 ps.
     - Lock bench at every corner.
   * - U12
     - serious
     - The ring current carried 58 pA/rtHz at 1 MHz, -91.2 dBc/Hz through the ring's gain, over the
       ring's whole budget of -94 dBc/Hz.
     - The two 2:1 mirrors of U8, at L = 1 and 1.35 um, cut it to about 21 pA/rtHz. Six attempts
       are in the failure note vco-ctrl-noise; ss stays 1.8 dB short, since more current costs the
       oscillator's power row and longer mirrors cost the output's headroom.
     - Current source bench row vco_ctrl_noise at every corner; ss is listed (vco_ctrl_noise).
   * - U13
     - serious
     - Band 0, counted at W = 8 when every count failed, read 69 counts for a top of 870 MHz at 40%
       of tap phases, and cold start ended in no_band.
     - Band 0 is counted at the fine window.
     - Logic bench case search_near_reach (failure note rtl-band0-coarse-window).
   * - U14
     - serious
     - Counting the next slower band after a failed bottom check, the first fix proposed for U6,
       added 0.92 us to a band change.
     - The ambiguous band is counted again at once (0.36 us), and a recount and a band 0 count cannot
       both happen in one search.
     - Model bench row band_change at every corner.
   * - U15
     - serious
     - The plan's thresholds in MHz fall between count steps, 0.5 to 4.5 MHz looser than what a
       count passes at every tap phase.
     - Reaches, bottom limits and the oscillator rows in whole counts at the worst tap phase
       (868.75 and 681.25 MHz for 750/800 at g = 6.5%).
     - Oscillator bench rows vco_search_margin, vco_search_margin_temp, band_low_guard and
       band_high_guard; pytest cases in test_bandplan and test_vco_bench.
   * - U16
     - serious
     - CPU caps measured without load did not hold under CI's load, which runs 1.4 to 1.7 times
       slower.
     - Caps are judged on CI's own printed CPU, and each costly bench measures once and shares
       nothing between corners.
     - CI log: 156 CPU minutes in the CI run of a26bd5c.

Review of the whole IP at the crossings
---------------------------------------

V1 to V7 came from reading the bias, current source, ring and OTA netlists with their crossing figures,
and from about 25 short runs of bias, vco_ctrl and the extracted ring at ss_low_rc, ff_high_rc and ss.
The logic and jitter findings of the same review (J and L rows) are taken up with the logic work and
are not in this table yet. Figures below come from `signoff sim` runs of one bench at one corner on the
merged design unless a failure note names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - At ss, 1.71 V and -40 C the bias's CTAT follower had 7 to 8 mV of Vds against about 260 mV of
       Vdsat, so the output became a supply-referenced current: 12.67 uA and an 11.07% spread over
       temperature at ss_low_rc.
     - A weak-inversion PTAT core that scales as 1/R like the CTAT share, lvt PMOS mirrors at
       L = 2 um on a switched rail, and the level centred between the resistor corners (9.68 uA at
       tt, 8.38 to 11.57 uA over the crossings).
     - Bias bench row bias_margin (every device that must be saturated, -40 C and 125 C, 1.71 and
       1.89 V) at every corner and crossing; bias rows at the crossings (failure note
       bias-follower-headroom).
   * - V2
     - serious
     - At ss_low_rc and -40 C the current source's output mirrors were in triode at the band tops,
       and the headroom row left them out.
     - Not fixed. The row over every device at each band's top, with vring set by the running ring,
       is back as a row of its own (vco_ctrl_top_headroom). On the present circuit it reads 34.0 mV
       at ss and slow_cold and -59.5 mV at ss_low_rc. Wider mirrors cost the noise row, wider ring
       pull-ups the drift or the gain, and a fixed copy of ib taken off the share's diode moves
       800 MHz at slow_cold into band 0 at every size.
     - Current source bench row vco_ctrl_top_headroom at every corner and crossing; ss and the
       crossings are listed (failure notes vco-ctrl-output-headroom and ring-pullup-headroom).
   * - V3
     - blocking
     - At ss_low_rc and -40 C the searches for 400/450 and 450/500 MHz end in no_band, since band
       11's span of 1.439 is short of the 1.473 that g = 6.5% needs.
     - Not fixed. The drift design's share with a V-I resistor of high_po only cleared it with the
       6.5% guard (15.0 MHz at ss_low_rc), but took band 0 for 800 MHz at ss at 583.9 MHz/V in CI
       and was taken back. The 4.5% guard needs a drift of 3.5%, which that design missed at ff
       (4.58%) and ss_low_rc (3.64%).
     - Listed (crossings:spec:vco_search_margin_temp); failure notes rtl-guard-drift-row and
       vco-drift-mended-guard.
   * - V4
     - serious
     - At ff_high_rc the band bottoms drift up to 7.4% from -40 C to 125 C, because the CTAT share's
       swing scales as 1/R_poly while the ring's speed-up does not.
     - Not fixed. A triode NMOS beside the share's poly held the drift to 4.58% at most over tt,
       ss, ff and the crossings (3.01% at ff_high_rc), but the same design missed vco_gain_high at
       ss and was taken back.
     - Listed (crossings:spec:vco_drift_band and vco_gain_high); failure notes
       vco-drift-resistor-corner and vco-drift-mended-guard.
   * - V5
     - serious
     - The pump, ramp pump, OTA and filter benches took their bias from an ideal 10 uA source.
     - Every block bench takes its bias from the bias block, with the other outputs in receiving
       diodes. The ramp pump's top three bits are now seven thermometer-coded segments, because the
       new draw of mismatch samples showed a falling MSB step in about one copy in thirty.
     - Block rows at every corner and crossing. cp_ramp_power is missed at ff and two crossings with
       the real bias and is listed (failure notes bench-bias-ramp-pump, cp_ramp-power-bias-spread
       and cp_ramp-segmented-msb).
   * - V6
     - minor
     - vco_ctrl_noise at ss reads about -98.2 dBc/Hz against -100.
     - Not fixed. A filter on the kick path from ib held tt at -100.04 dBc/Hz on the drift design,
       where ss took band 0 and read -97.2, and left with that design. Degeneration was not tried,
       since V2 leaves no headroom for it.
     - Current source bench row vco_ctrl_noise at every corner; ss is listed (failure note
       vco-ctrl-noise).
   * - V7
     - minor
     - 86% of the OTA's noise was the flicker of its NMOS mirror diode, the largest jitter share.
     - The NMOS mirrors are lvt at the same sizes (about -10 dB of OTA noise at 100 kHz). Lower
       gm/ID, as first proposed, missed the sink row at ss.
     - OTA rows at every corner and crossing; jitter bench by source (failure note
       ota-mirror-flicker).
   * - V8
     - blocking
     - With en low the V-I resistor's string carried no current and floated. On the drift design
       with a quarter of the string in xhigh_po, whose kit model turns negative beyond about 4.9 V,
       the agreement bench's whole-deck operating point at ss settled with 111 V across that part and
       9 mA through it, and the probe ran at 810 MHz in the 400 MHz band.
     - The string is high_po only, and two PMOS switches tie it and the mirror's gate to vdd while
       en is low. Clamp diodes on the xhigh_po part broke the operating point of the model bench, and
       moving the enable to Mv's gate left a DC sweep that jumped to 7 kV.
     - Rows lock_op_rails, lock_op_supply, agreement_op_rails and agreement_op_supply at tt, ss and
       ff, and deck_op at the crossings (failure notes vco-drift-share-state and
       vco-xhigh-po-string).
   * - V9
     - minor
     - pol comes unbuffered from the polarity latch, so a route much longer than 10 fF leaves it stuck low
       and the gain trim does not converge.
     - The datasheet names the load.
     - PFD bench at that load only.
