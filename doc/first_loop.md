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

- The bench first runs every band at 0.67·vdd, takes the lowest band whose top passes 816.25 MHz (the
  target, 10 MHz of spare and one count), and then fits a quadratic through that band's three points for the
  control voltage at 800 MHz. At tt that is band 2 at 1.108 V.
- vint, vbuf and vc start at that voltage by `.ic`, the filter's presets stay off, and the PFD is held
  disabled for 150 ns while the bias and the ring settle.
- A short open-loop run finds the first fb edge after closing, and the reference is then placed 1.5 ns ahead
  of it, so the loop starts with fb lagging.
- drift_ps is the spread of the reference-to-feedback offset over the last ten reference cycles,
  phase_error_ps the magnitude of their mean, and power_mw the supply power over the same cycles with the
  output buffer driving 0.5 pF.

## Run time

The transistor run is the longest bench by far. In two clean-clone CI runs it took 23 to 29, 20 to 26 and
35 to 45 CPU minutes at tt, ss and ff with KLU, and the whole `signoff run` took 38 to 50 minutes of wall
time on 8 cores, because it runs the corners side by side. The ff run passes 30 minutes, so the split runs of the specification (a
behavioural settling run fitted to the block benches, and ten reference cycles on transistors started in
lock) are the next step for the corners.
