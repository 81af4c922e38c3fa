# First closed loop

The loop was closed first with every block behavioural (benches/behavioural/blocks.spice), then the blocks
were swapped for their transistor schematics a few at a time. Each step below is one run of the lock bench
at tt (`signoff sim` with `CLODRA_BEHAVIOURAL` naming the blocks left behavioural), 800 MHz, N = 16, started
about 1.5 ns off in phase from the preset that the bench's own tuning run picks. All figures are from the
schematic with estimated wire loads, and the blocks were the versions of the day of the run.

| Blocks on transistors | Cycles after closing | drift_ps | phase_error_ps | power_mw | CPU s |
|---|---|---|---|---|---|
| none | 100 | 2.96 | 0.56 | (behavioural) | 34 |
| bias, filter | 100 | 0.68 | 0.54 | (behavioural) | about 120 |
| + vco_ctrl, ring, ring_buf | 100 | 9.51 | 3.61 | 1.73 | 385 |
| + ota, div | 100 | 2.61 | 0.67 | 2.30 | 1553 |
| all eleven | 90 | 0.67 | 19.64 | 4.46 | 2075 |

No swap broke lock, so none has a failure note. Two things are worth knowing:

- With the behavioural divider, the drift rose to 9.5 ps. The XSPICE adc_bridge that feeds its counter
  adds up to one time step (20 ps) of jitter to each fb edge. The transistor divider removed it.
- The static phase error grew from under 1 ps to about 20 ps when the PFD and the pumps went to
  transistors. The pump bench puts the nulling offset at 18 ps at tt, which agrees.

The last run took 35 CPU minutes with ngspice's default SPARSE solver. KLU took 27% less on the same
deck's first 210 ns, so the lock bench now uses KLU.

## How the run is set up

The bring-up runs above closed the loop on transistors from a phase error and ran until it settled. Such a
run takes 45 to 65 CPU minutes under load (see Lock bench: the transistor loop run passes the CPU budget at
every corner), so the lock bench now makes the specification's two runs in its place.

| Step | Blocks | What it gives |
|---|---|---|
| tuning | bias, vco_ctrl, ring, ring_buf | the band that the logic's search takes for 750/800 MHz in whole counts at the worst tap phase, from the tops of only the bands it counts (four or five, in its order) and the chosen band's bottom; then a quadratic through that band's points at 0.28, 0.47 and 0.67·vdd for the preset |
| probe | every block, loop open | the output frequency at the preset from 32 to 50 ns, which sets the quadratic's offset |
| settling run | bias, pfd, cp, cp_ramp, filter and ota on transistors; oscillator and divider behavioural, following the fitted quadratic | start_phase_ps, drift_ps and phase_error_ps over 80 reference cycles from 1.5 ns off |
| hold run | every block | ten reference cycles from the settled vint with fb 300 ps beyond the settled offset: hold_start_ps, hold_count_errors, hold_residual and power_mw |

- The ring's blocks are extracted where signoff/clodra.toml gives a layout (the ring), the rest schematic,
  and each run's label in the bench's output and plot says so.
- The bench prints the search's counts, the band it takes and the band that the transistor runs lock in,
  and fails when the search ends in no_band.
- The filter's presets stay off. In the settling run vint, vbuf and vc start by `.ic`, and the PFD is held
  disabled for 70 ns while the bias settles. The transistor decks hold vint at its preset by a switch that
  opens at 0.5 ns and leave vbuf to the OTA, shunt every node by 1 TOhm, and solve their operating point
  with the ring off, by a transient operating point where Newton fails (see Lock bench: the run at ff
  passes signoff's 30-minute time-out). Every deck enables the ring at 1 ns.
- The settling run's oscillator is held at the target until the loop closes, so its first fb edge lies
  1.5 ns behind the reference edge by construction.
- The hold run stops at its first fb edge after 32 ns. It moves the reference source so that the next
  fb edge, extrapolated by sixteen clk_out periods as measured over the eight before the stop, lags it
  by the settled offset plus 300 ps, enables the PFD 1 ns before that reference edge, and stops ten
  reference cycles after it. In the hold runs of commit 6fbf170 the ring came within about 0.1% of its
  final frequency 20 to 25 ns after it was enabled, and the measured periods start no earlier than 20 ns. hold_start_ps is that lag as measured in the
  run, beyond the static offset, and two rows hold it within 20% of 300 ps.
- drift_ps is the spread of the reference-to-feedback offset over the last ten reference cycles and
  phase_error_ps the magnitude of their mean, both from the settling run. hold_count_errors counts fb
  periods without exactly 16 clk_out edges, hold_residual is the part of the 300 ps step left after four
  cycles, and power_mw is the supply power over the hold run's last ten cycles with the output buffer
  driving 0.5 pF.

## Run time

The probe ends at 50 ns, and the hold run closes at the fb edge after its first one past 32 ns, in place
of 60 ns and the second fb edge past 44 ns. Both changes (commit b23a65a) were run at each corner
against commit 6fbf170 with the extracted ring, by `signoff sim` or by the bench in its own folder with signoff's ngspice
start-up file (which gives the same figures). Every figure of the settling and hold runs moved by less
than our tolerance for a cut: 5 ps on start_phase_ps, drift_ps and phase_error_ps, 10 ps on hold_start_ps,
0.05 on hold_residual, 0.1% on power_mw and 0.25 MHz on probe_mhz.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| probe_mhz | 802.38 | 802.33 | 802.51 | 802.30 | 801.57 | 801.51 |
| start_phase_ps | 1398.2 | 1399.5 | 1401.9 | 1406.1 | 1404.8 | 1406.6 |
| drift_ps | 1.75 | 1.96 | 1.56 | 1.59 | 2.30 | 2.79 |
| phase_error_ps | 21.98 | 22.03 | 29.29 | 29.17 | 14.28 | 14.00 |
| settle_vint_v | 0.9967 | 0.9968 | 0.9553 | 0.9557 | 1.0492 | 1.0493 |
| hold_start_ps | 296.3 | 287.9 | 289.3 | 291.3 | 302.1 | 299.7 |
| hold_residual | 0.182 | 0.190 | 0.280 | 0.314 | 0.143 | 0.173 |
| hold_count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw | 5.551 | 5.551 | 4.599 | 4.600 | 6.735 | 6.735 |
| f_out_mhz | 801.31 | 801.29 | 801.35 | 801.38 | 801.36 | 801.36 |

The cut is in the work the transient decks do, so the time points are the fair measure. The tuning runs
are unchanged, and the settling run changes only through the probe's figure.

| Corner | probe points, before and after | hold run points, before and after | PFD enabled in the hold run (ns), before and after |
|---|---|---|---|
| tt | 2526, 2111 | 11748, 11152 | 79.3, 65.1 |
| ss | 2478, 2069 | 11254, 10931 | 72.6, 64.7 |
| ff | 2704, 2257 | 12694, 11753 | 81.2, 60.0 |

CPU seconds moved more with the load that other work put on this machine than with the cut. The two ff
runs side by side at a load of 9 to 14 took 851 and 776 CPU seconds (tuning 93 and 93, probe 154 and
138, settling run 185 and 188, hold run 419 and 358). Single runs, by `signoff sim` where the table
does not say otherwise, at a load of about 6 to 10 gave:

| Corner | Run | tuning | probe | settling run | hold run | total |
|---|---|---|---|---|---|---|
| tt | 6fbf170 | 37 | 61 | 142 | 195 | 434 |
| tt | b23a65a, own folder | 34 | 39 | 114 | 203 | 390 |
| tt | b23a65a | 38 | 37 | 129 | 199 | 403 |
| ss | 6fbf170, own folder, load 7 to 11 | 41 | 159 | 140 | 373 | 713 |
| ss | b23a65a, own folder | 34 | 66 | 119 | 222 | 441 |
| ss | b23a65a | 35 | 93 | 106 | 212 | 446 |
| ff | 6fbf170 | 65 | 96 | 124 | 289 | 574 |
| ff | b23a65a | 51 | 88 | 130 | 325 | 594 |

The hold run's ten cycles and the settling run's 80 cycles set the bench's cost. A 35 ps step limit in
the hold run and a 200 or 400 ps limit in the settling run saved little and moved figures (see Lock
bench: a longer time step in the hold run, and Lock bench: a longer time step in the settling run). A
shorter transient operating point (1 us in place of 10 us) saved about 7 CPU seconds a deck at ff but
moved vc at the start by 20 uV, and one of 2 us ran for over two minutes, so the decks keep 10 us.

The bench with the search's band, the six tuning points, the ring-off start and the shortened probe and
hold run was run by `signoff sim` on the extracted ring at each corner, two corners side by side on this
8-core machine at a load of 8 to 9 (tt on commit c4f5a1e, ss and ff on bb6a024, whose decks differ from
c4f5a1e's only where the first fb edge after 44 ns has none before it). CPU seconds:

| Corner | band | tuning | probe | settling run | hold run | total |
|---|---|---|---|---|---|---|
| tt | 3 | 47 | 91 | 184 | 312 | 634 |
| ss | 1 | 49 | 201 | 192 | 428 | 869 |
| ff | 6 | 70 | 109 | 199 | 472 | 850 |

Every row was met at tt and ff. At ss lock_hold_correction was missed (see Lock bench: the hold run at ss
starts 1% fast and misses its correction). The same bench of commit 2b1a379 took 1071 CPU seconds at ff
in the same conditions (tuning 122, probe 270, settling run 169, hold run 510).

The earlier runs below are of the schematic ring.

Each run prints its CPU time, and CI prints them per corner. The table gives the lock bench's CPU seconds
in two clean-clone CI runs on this 8-core machine, with every bench of the configuration running side by
side, of commits 91bda1f and 96b9507 (the bench's numerics are the same in both).

| Corner | tuning | probe | settling run | hold run | total |
|---|---|---|---|---|---|
| tt | 61, 53 | 177, 131 | 223, 243 | 308, 419 | 769, 845 |
| ss | 58, 50 | 176, 128 | 210, 225 | 296, 406 | 739, 809 |
| ff | 82, 73 | 261, 222 | 227, 330 | 516, 629 | 1086, 1254 |

The whole `signoff run` took 2289 and 2517 s of wall time and 260 and 284 CPU minutes, and the whole
.ci/run 2312 and 2536 s. The pump bench's ten mismatch samples and three corners, at 8 to 11 CPU minutes
each, are now the largest share (about 120 CPU minutes by their run times), ahead of the lock bench (about 48).
