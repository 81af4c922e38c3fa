Design review
=============

The plan was reviewed twice before design work, by working concrete cases through it on paper. The
first review gave R1 to R11 and changed the architecture. The second review gave S1 to S6, which
were then checked against the design by the shortest simulation that shows each, where the part
exists. The table keeps each finding, its severity, the fix and what covers it now. "Not built yet"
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
       corner. The restart is logic, not built yet (logic).
   * - R2
     - blocking
     - Bias spread, temperature and extraction shrink the band bank until band_low or band_high
       fails at a corner.
     - Bank of at least 3.6:1 with schematic wire loads, ib_vco within 10% over temperature, and
       a design target of 375 to 825 MHz at every corner.
     - Bench vco rows band_low, band_high, vco_bank_ratio, and bench bias row bias_vco_tc at
       every corner. Extracted ring and crossings not built yet.
   * - R3
     - serious
     - With the PFD disabled the lock counter counts clean cycles, so lock is asserted during the
       search and the output is enabled on a wrong frequency.
     - Lock count held clear while pfd en is low or a preset is on, lwin from the PFD, and the
       output enabled only from the lock state.
     - PFD bench (lwin and pol at lead and lag). Lock detection is logic, not built yet.
   * - R4
     - serious
     - Counting one tap edge gives 12.5 MHz a count, so a band with a few MHz of spare passes or
       fails the search at random.
     - Count both tap edges (6.25 MHz a count) with one count of guard at each end.
     - Divider bench (tap is f/4 at N = 16). Band search is logic, not built yet.
   * - R5
     - serious
     - With 80% of the ring current fixed a band spans at most 1.25:1.
     - Fixed share at most 65% at the band top, so each band spans 1.4:1.
     - Bench vco row vco_band_span at every corner.
   * - R6
     - blocking
     - A band-by-band search needs ten counts for a 400 to 800 MHz move.
     - Every band change runs the 4-count binary search.
     - Model band change, not built yet (clodra:spec:band_change).
   * - R7
     - serious
     - One shared trim code gives 1.9% ramp error on the low pair.
     - One 7-bit code per pair, LSB 50 nA, seeded in proportion to 1/f.
     - Bench cp_ramp (monotonic, LSB, leakage). Trim logic not built yet.
   * - R8
     - serious
     - Ramps before the trim converges overshoot with the output on.
     - Calibration ramps with the output off, eor checked before enabling it.
     - Not built yet (logic, model).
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
     - Jitter estimate, not built yet (clodra:spec:jitter).
   * - R11
     - minor
     - Ramp mode lowers the crossover to 0.5 to 0.8 MHz with 37 to 47 degrees.
     - Kept, and the margin is printed per corner by the model.
     - Not built yet (model).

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
     - Bench vco_drift (search at one end of the temperature range, hold at the other) with rows
       vco_drift_high and vco_drift_low. The case held in a changed form: this ring runs faster hot,
       so the failing direction is a hot search held cold (0.695·vdd at tt for 800 MHz), and at ss
       no band reaches 800 MHz at -40 °C. Still open and listed; the centring search is logic, not
       built yet.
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
       (rows pfd_lwin_errors and pfd_pol_errors, 0 at every corner). The lock detector that reads
       lwin is logic, not built yet.
   * - S4
     - serious
     - After a band change the output is still disabled at 4 us, because 64 clean cycles are
       needed before it is enabled, while the row reads the oscillator's frequency.
     - 24 clean cycles after a band change, and the row is measured at clk_out with a disabled
       output counted as a failure.
     - Not built yet (clodra:spec:band_change, logic).
   * - S5
     - serious
     - The ramp pump's trim code is right only for the ramp length it was trimmed at.
     - The applied code is scaled by 25 over the length, the stored entry stays referred to 25
       cycles, and lengths that need a code above 127 are refused.
     - Not built yet (logic).
   * - S6
     - serious
     - A correct 400 to 450 MHz ramp leaves fb up to 2.15 ns late, so a 2 ns lock window clears
       lock and stops the tile clock.
     - The lock window is 4 to 6 ns at every corner.
     - PFD bench rows pfd_window_min and pfd_window_max at every corner. The window is 3.95 to
       5.95 ns, one 0.1 ns sweep step short of 4 ns at ff, because it is an RC product and the
       gate capacitor that now moves against the poly resistor leaves a 1.51:1 spread (listed).
       The ramp case in the logic's bench is not built yet (logic).
