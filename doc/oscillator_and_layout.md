# Oscillator over temperature and the drawn ring

The band search runs at one temperature, and the band it picks must hold its pair anywhere from -40 to
125 °C without a new search, because a search stops the tile clock. We therefore compensate the ring
current so that a band's frequency at fixed vc barely moves with temperature, and the search keeps a
drift guard g in hand at both ends of the pair. The ring with its band bank is the one drawn block, and
every bench that holds the ring runs its extraction.

## Drawn ring

layout/ring.py draws the ring with gdstk and writes build/layout/ring.gds, which is never committed.
All device sizes sit in one table at the top of the script, so a resize is a change of numbers there and
in circuits/ring.spice. The layout (doc/plots/ring_layout.png, drawn from the GDS by doc/layout_plot.py)
is placed as follows.

- The four stages are identical columns in one row. Each column is split about a shared vss rail, and
  its n half mirrors its p half.
- Each p bank sits above its column and each n bank below it, centred on the output it loads, so every
  output reaches its bank through the same short wire.
- Stage outputs feed the next column on metal 1. The return from stage 3 to stage 0 runs on metal 4, one
  track in each half, because two adjacent metal 3 tracks coupled p3 to n3 by 4.9 fF.
- The band lines meet in a channel on the left, and the vss and vring straps run on the right.

signoff/ring.toml checks the drawing with the kit's KLayout rules and Magic's full rules, matches it
with netgen and extracts capacitance with Magic. The ring bench then runs the extraction. The layout
fault ring_bank_bit_swap labels the band lines by their place in the bank table instead of by their
bit, and LVS catches it. The README's results table gives the area and the bank ratio per corner from
the last CI run.

The extracted ring ran slightly faster than the schematic with its old wire estimates (1042 against
990 MHz for band 0 at 780 uA and tt, ring bench, development run and the CI run of commit ee244ff). Fingers that share diffusion
carry less junction capacitance than the schematic's single-finger ad and as, and this outweighs the
15 to 19 fF of wiring on each output. The loop therefore kept its filter and pump currents, and the
oscillator gain in the 800 MHz band stayed between 483 and 498 MHz/V (oscillator bench, CI run of
commit ee244ff). The model's phase margin is 49 to 50° in normal mode and 46 to 54° in ramp mode.

## Ring current over temperature

At a fixed current the ring runs faster when hot, because vring falls with the thresholds and the
swing falls with it. The first loop's V-I converter added to this as the lvt threshold of its input
device fell. Both act like a current offset of about 110 uA that barely depends on process, so
vco_ctrl takes its fixed share from a CTAT reference instead of the bias. A weakly inverted lvt
device sets its Vgs across a poly resistor, and the follower that forces it sends Vgs/R into the
share's own mirror. The share falls by about 110 uA from -40 to 125 °C at every corner, because Vgs
and the poly both rise at ss and fall at ff. The current source section below gives the present
circuit, which keeps the ring current of the compensated design within about 2% at every corner and
temperature.

The eight candidates that led here are in the failure note vco-drift-compensation. The oscillator
bench measures every band at 0.28 and 0.67 vdd at -40 and 125 °C as well as at the corner's own
temperature, with the corner's process, supply and passives.

| Figure (drift bench, extracted ring, circuit of commit 7593627, run directly) | tt | ss | ff |
|---|---|---|---|
| largest drift at a point a pair can use (%) | 3.87 | 3.66 | 3.30 |
| largest drift at any point simulated (%) | 5.53 | 5.23 | 6.45 |
| vc after a search at one end, held at the other (vdd) | 0.456 to 0.576 | 0.406 to 0.567 | 0.386 to 0.578 |
| smallest bottom-check margin of a searched band, both ends (MHz) | 45.0 | 20.8 | 16.3 |
| margins of the guarded coverage, low and high (MHz) | 101.0, 349.6 | 161.7, 157.7 | 16.3, 570.8 |
| CPU of the bench (s) | 444 | 382 | 562 |

The CI run of commit ee244ff, with the single 10:1 mirror, gave 3.7, 5.1 and 4.2% in the first row.

The oscillator bench of commit 6407623, on the single mirror, gave 4.0, 4.7 and 4.7% in the first row (signoff sim).

Five fixed-seed mismatch samples of the drift bench at tt (the kit's mismatch parameters, seeds 1 to 5)
were run once, outside CI, on the circuit of commit 7593627, with a configuration of their own that
then named the drift bench. The oscillator bench has since taken in the drift figures, and the
configuration (benches/vco_mismatch.toml) now runs it with
`signoff sim benches/vco_mismatch.toml vco --corner tt --samples 5 -j 1 --out build/signoff/mismatch`;
that form was not run.

| Figure (drift bench, five mismatch samples at tt) | Smallest | Largest | Row |
|---|---|---|---|
| largest drift at a point a pair can use (%) | 2.42 | 4.46 | ≤ 5.5 |
| highest vc that holds a pair after the heat-up or cool-down (vdd) | 0.568 | 0.586 | ≤ 0.67 |
| lowest vc that holds a pair (vdd) | 0.449 | 0.463 | ≥ 0.28 |
| smallest bottom-check margin of a searched band (MHz) | 42.4 | 48.9 | ≥ 0 |
| low and high coverage margins (MHz) | 98.7, 338.7 | 104.3, 357.8 | ≥ 0 |

Every sample meets the drift rows, and the worst, 4.46%, leaves the guard of 6.5% more than 1% in hand.
One sample's search at 125 °C took band 2 instead of band 3 for 800 MHz.

The drift rows use every band at 0.67 vdd and, at 0.28 vdd, the bands that a search takes at either
temperature and band 15. Points outside the lowest bottom limit and the highest reach (356.25 to
868.75 MHz at g = 6.5%) at both temperatures are left out of the first row, since no pair can use
them; the second row includes them.

## Current source

vco_ctrl feeds the ring from two mirrors of lvt PMOS, each at 2:1. The CTAT share's follower Mc2 drives
its own diode, which also returns a third of the share to Mc1 through Mpy, so the share biases itself.
A quarter of ib (Mpk, about 11 uA) starts the loop and is the only way the bias's noise reaches the share.
The V-I converter (Mv over three poly resistors) drives the second diode. The share runs whenever the
bias does and reaches vring through the switch Mse, which opens while en is low. The loop of Mc1 and Mc2
carries 5 pF on y, since Mc1 runs at about 100 uA, and a start circuit (Msn, Mkd, Mst) charges y while
the bias runs and the share does not.

While en is low, Mve opens the V-I resistor's foot and two small PMOS switches tie the resistor (Mvt)
and the mirror's gate (Mvh) to vdd, so that no node of the converter floats. A floating string let the
whole deck's operating point settle above vdd, and on a drift design with a quarter of the string in
xhigh_po, whose kit model turns negative beyond about 4.9 V across the part, with tens of volts across
it (failure notes vco-drift-share-state and vco-xhigh-po-string). That drift design's share, with a
string of high_po only, met the drift rows at every corner and crossing with the 6.5% guard, but took
band 0 for 800 MHz at ss at 583.9 MHz/V and was taken back (failure note vco-drift-mended-guard). The
lock and agreement benches print the supply current and the worst node of the current source beyond a
rail at each whole-deck operating point, with rows on both, and the crossings run the same check on
the deck_op bench.

This replaced a single mirror of standard PMOS at 10:1 whose diode needed 1.19 V of source-gate voltage
at ss and -40 °C. That left 6 to 26 mV of Vds on Mc2 against 132 to 314 mV of Vdsat, and Mpy left
saturation above 0.57 vdd (the design review, U8). The 10:1 ratio also multiplied the diode's and the
resistors' noise by ten, which gave 58 pA/rtHz at 1 MHz (the design review, U12). The attempts and the
start-up and loop faults met on the way are in the failure notes vco-ctrl-noise, vco-ctrl-share-start
and vco-ctrl-share-loop.

The current source bench (benches/vco_ctrl.py) measures both concerns at each corner.

- It steps bands 0 to 7 at 0.67 vdd through one transient of bias, vco_ctrl, the extracted ring and its
  buffer, and takes the band that the search takes for 800 MHz with the drift guard.
- A second transient steps vc in that band. The vc, ring current and mean vring at 800 MHz are
  interpolated, and d f / d I comes from the two points around 800 MHz.
- `.noise` of bias and vco_ctrl with vring held at that mean, with the current into vring as the output
  and the default solver, gives the current noise. It is converted with
  L(f) = 10 log10((K_I i_n)^2 / (2 f^2)).
- DC sweeps of vc over 0.28 to 0.67 vdd at -40 °C, 125 °C and the corner's own temperature read Vds and
  Vdsat of every device of the share and the V-I converter. Enable switches, matching dummies, the start
  circuit and gate capacitors are left out. The output devices, which drive vring, are read at the 800 MHz point.
- Two transients step all sixteen bands at 0.67 vdd at -40 and 125 °C and read the running ring's
  current and mean vring. Operating points with vring held there read every device, the output mirrors
  included, for the row vco_ctrl_top_headroom.

| Figure (current source bench, extracted ring, `signoff sim` on the circuit of commit 7593627) | tt | ss | ff |
|---|---|---|---|
| band and vc at 800 MHz | 3, 0.995 V | 1, 0.957 V | 6, 1.047 V |
| ring current and vring at 800 MHz | 834 uA, 1.303 V | 665 uA, 1.245 V | 1047 uA, 1.348 V |
| d f / d I of the ring (Hz/A) | 6.78e11 | 8.06e11 | 5.58e11 |
| smallest \|Vds\| - \|Vdsat\| over vc and temperature (mV) | 256 (Mdv) | 184 (Mc2) | 179 (Mdv) |
| same for the output devices at 800 MHz (mV) | 202 | 166 | 251 |
| current noise at 10 kHz, 100 kHz, 1 MHz (pA/rtHz) | 59.9, 28.2, 20.6 | 53.8, 27.3, 21.5 | 68.9, 30.5, 20.7 |
| phase noise at 10 kHz, 100 kHz, 1 MHz (dBc/Hz) | -50.8, -77.4, -100.1 | -50.3, -76.2, -98.3 | -51.3, -78.4, -101.8 |
| CPU of the bench (s) | 53 | 36 | 58 |

The design before this change gave -90.9 dBc/Hz at 1 MHz at tt in the same bench, run by hand on its
netlist with the tt header of `signoff sim`. At 1 MHz the channel
noise of the two mirrors now dominates, and the row of -100 dBc/Hz is met at tt and ff and missed at ss,
where the ring's gain is highest (failure note vco-ctrl-noise). The two 2:1 mirrors cost supply current:
the oscillator's power at 800 MHz and tt rose to 2.455 mW (table below).

The oscillator rows were run on the same circuit by calling the oscillator bench and the drift bench
directly, with the header and netlists that `signoff sim` writes for each corner. A `signoff sim` of the
oscillator bench at ss, on the circuit before Mse, had run past its 30-minute wall limit on a busy
machine. The oscillator's power at tt is 2.455 mW, 2% under its row, against 1.697 mW for the single
10:1 mirror (CI run of commit ee244ff).

| Row (oscillator bench, extracted ring, circuit of commit 7593627) | Limit | tt | ss | ff |
|---|---|---|---|---|
| band_low (MHz) | ≤ 400 | 254.2 | 196.2 | 331.0 |
| band_high (MHz) | ≥ 800 | 1270 | 1027 | 1539 |
| pair_margin (MHz) | ≥ 10 | 68.5 | 63.0 | 69.0 |
| vco_band_span | ≥ 1.4 | 1.599 | 1.549 | 1.645 |
| vco_bank_ratio | ≥ 3.6 | 4.995 | 5.235 | 4.649 |
| vco_band_step | ≤ 1.2 | 1.144 | 1.171 | 1.119 |
| vco_search_margin (MHz) | ≥ 0 | 46.4 | 20.8 | 26.8 |
| ring_buf_duty (%) | 47 to 53 | 49.42 | 48.78 | 49.75 |
| vco_gain at 800 MHz (MHz/V) | 280 to 520 | 481.0 | 471.6 | 477.6 |
| vco_power (mW) | ≤ 2.5 at tt | 2.455 | 1.849 | 3.231 |
| ring_buf_power (mW) | ≤ 0.8 at tt | 0.240 | 0.215 | 0.277 |
| CPU of the bench (s) | | 475 | 382 | 602 |

The ring start-up bench (`signoff sim`) read 12.4, 19.4 and 10.7 ns from en to the third edge and 14.6,
26.0 and 6.7 ns from the latched state at tt, ss and ff, against 100 ns.

## Band plan with the guard

The search's drift guard g must be at least the measured worst drift plus 1%, and we set g = 6.5%
(G_PERMILLE = 65 in the logic) against the 5.1% measured at ss on the single 10:1 mirror, so the drift
row holds the drift to 5.5%. The present current source drifts by 3.9% at most, so g was left as it is. The benches and the model read it from the logic's parameter. With g, a band holds the pair
{f_lo, f_hi} if its top at 0.67 vdd is at least f_hi (1 + g) + 16.25 MHz and its bottom at 0.28 vdd is
at most f_lo (1 - g) - 16.25 MHz. The logic compares counts, so the rows use the limits in whole counts
at the worst tap phase, which are 0.5 to 4.5 MHz tighter: for 750/800 a top passes surely from
868.75 MHz (139 counts at W = 16) and a bottom up to 681.25 MHz (109 counts).

The oscillator bench runs the band search of the loop model's band plan on its measured tops, with
the coarse counts, the recount and band 0 at the fine window, for every adjacent pair at the corner's
temperature and at both ends of the range. Each margin is the bottom limit times 6.25 MHz less the
bottom of the band that the search takes. The coverage rows use the reach of 750/800 and the bottom
limit of 400/450 in the same way. Every such row is in the README's results table.

## How the oscillator bench runs

Each ngspice deck holds one vc level at one temperature and steps its bands through one transient,
the eight fast bands at 20 ps steps and the eight slow ones at 30 ps. The bias and vco_ctrl start at
their operating point with en high, and an .ic on the ring's outputs kicks the ring, so the first
window opens 8 ns in. Every band then gets 4 ns to settle and a window of at least 2.5 periods of a
low guess of its frequency, read from the zero crossings of p3 - n3. The first band is measured again
at the end of the deck. We run one deck per vc level because a vc step of 0.19 vdd took over 30 ns
to settle to 0.05% at ss and -40 °C, while a band step settles within 4 ns. After the kick the
frequency still creeps by up to 0.3% over the next 200 ns at 125 °C with vco_ctrl settled (tt, band 0,
0.28 vdd, see Not done), so the repeat of the first band must agree within 0.3%. A window that holds fewer than three
periods or changes by more than 0.2%, or a repeat that moved, runs its deck again with four times the
settling times, and a second miss ends the bench.

The corner's own temperature takes all three vc points of every band. The other temperatures take
the tops and bottoms, and the 0.47 vdd point of the bands that are held, with windows sized from the
corner's frequencies. The held target's vc is then solved on the curve, simulated, and solved again
with that point. The 800 MHz point takes one unloaded secant step and then a run with the divider and
output buffer on clk for power and duty.

| CPU seconds of the bench a corner | tt | ss | ff |
|---|---|---|---|
| oscillator and drift benches, clean-clone CI run of commit ee244ff | 1018 + 928 | 846 + 788 | 1609 + 1304 |
| oscillator bench, signoff sim of commit 6407623 at a load of 6 to 10 on 8 cores | 212 | 198 | 194 |

The tt corner costs most because its own temperature is neither end of the range. The ss corner runs
at 125 °C and the ff corner at -40 °C, so their own decks serve one end.

## Not done

- Mismatch was run only on the drift rows, five samples at tt. The current source bench and the
  oscillator bench's other rows were not run under mismatch.
- The oscillator bench reads its windows between 8 and about 150 ns after the ring starts, where at
  125 °C the frequency can still be up to 0.3% below its value after 200 ns (tt, band 0, 0.28 vdd).
  The bench prints the largest move of a deck's first band (repeat_moved_pct, -0.14 to -0.17% in the
  signoff sim runs named above) but does not correct for it. The creep comes with the switched-off
  bank capacitors: in 250 ns runs at tt and 125 °C from the kick, band 15 (every switch on) settled
  within 30 ns, band 7 crept by 0.07% and band 0 by 0.3%. Its mechanism was not analysed, nor its
  effect on a count that starts soon after a band change.
- The drift rows were run at the three process corners with their own supply and passives. The
  crossings of doc/crossings.md cover the other combinations once, outside CI, and miss two rows
  there (failure note vco-crossing-span).
