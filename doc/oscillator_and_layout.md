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
vco_ctrl now takes its fixed share from a CTAT reference instead of the bias. A weakly inverted lvt
device, fed with a copy of ib, sets its Vgs across a poly resistor, and the follower that forces it
sends Vgs/R into the same mirror as the V-I current. The share falls by about 110 uA from -40 to
125 °C at every corner, because Vgs and the poly both rise at ss and fall at ff. The V-I resistor went
from 10.5 to 7.6 kOhm to keep each band's span above 1.55. The copy of ib that feeds the reference runs
whenever the bias does, so that the ring current settles within 30 ns of en at ss and -40 °C.

The eight candidates that led here are in the failure note vco-drift-compensation. The oscillator
bench measures every band at 0.28 and 0.67 vdd at -40 and 125 °C as well as at the corner's own
temperature, with the corner's process, supply and passives.

| Figure (oscillator bench, extracted ring, signoff sim of commit 6407623) | tt | ss | ff |
|---|---|---|---|
| largest drift at a point a pair can use (%) | 4.0 | 4.7 | 4.7 |
| largest drift at any point simulated (%) | 5.6 | 5.3 | 5.3 |
| vc after a search at one end, held at the other (vdd) | 0.41 to 0.58 | 0.41 to 0.57 | 0.38 to 0.57 |
| smallest bottom-check margin of a searched band, both ends (MHz) | 40 | 19 | 13 |

The drift rows use every band at 0.67 vdd and, at 0.28 vdd, the bands that a search takes at either
temperature and band 15. Points outside the lowest bottom limit and the highest reach (356.25 to
868.75 MHz at g = 6.5%) at both temperatures are left out of the first row, since no pair can use
them; the second row includes them.

## Band plan with the guard

The search's drift guard g must be at least the measured worst drift plus 1%, and we set g = 6.5%
(G_PERMILLE = 65 in the logic) against the 5.1% measured at ss in the CI run of commit ee244ff, so
the drift row holds the drift to 5.5%. The benches and the model read it from the logic's parameter. With g, a band holds the pair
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

- The logic bench's low-gain build still runs at g = 2%, because its synthetic band of span 1.28
  (K_vco -30%) cannot hold 750/800 MHz at the design guard. The measured spans are 1.57 to 1.66 (oscillator bench, CI run of commit ee244ff).
- Mismatch of the ring and of the CTAT reference was not simulated.
- The oscillator bench reads its windows between 8 and about 150 ns after the ring starts, where at
  125 °C the frequency can still be up to 0.3% below its value after 200 ns (tt, band 0, 0.28 vdd).
  The bench prints the largest move of a deck's first band (repeat_moved_pct, -0.14 to -0.17% in the
  signoff sim runs named above) but does not correct for it. The creep comes with the switched-off
  bank capacitors: in 250 ns runs at tt and 125 °C from the kick, band 15 (every switch on) settled
  within 30 ns, band 7 crept by 0.07% and band 0 by 0.3%. Its mechanism was not analysed, nor its
  effect on a count that starts soon after a band change.
- The drift rows were run at the three process corners with their own supply and passives. The
  crossings of doc/crossings.md cover the other combinations once, outside CI.
