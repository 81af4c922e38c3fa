# cp_ramp: full-code power at ff on the bias block

## What was run
The cp_ramp bench with `signoff sim` at tt, ss and ff and at the four crossings, schematic, with the
seven-segment pump of commit 6c22c5b (ff_high_rc on d1db584, same circuit). Every figure is in the
failure note on the falling MSB step. One further attempt was run by hand, the ramp reference halved: the bias block's ramp mirror (XO3) at one finger of two and the pump's
N diode at 100 units, so that a DAC unit still carries ib_ramp/100 and stays near 50 nA. It was run with
`signoff sim signoff/clodra.toml cp_ramp --corner ff --samples 0` in a copy of the worktree and was
not committed.

## What was seen
| Corner | vdd (V) | ib (uA) | LSB (nA) | Power (mW) | Row |
|---|---|---|---|---|---|
| tt | 1.8 | 9.746 | 48.2 to 48.8 | 0.04559 | met |
| ss | 1.71 | 8.669 | 42.7 to 43.3 | 0.03862 | met |
| ff | 1.89 | 11.29 | 55.9 to 56.7 | 0.05548 | missed by 11% |
| slow_cold | 1.71 | 8.681 | 42.4 to 43.3 | 0.03828 | met |
| fast_hot | 1.71 | 10.94 | 54.0 to 54.8 | 0.05087 | missed by 1.7% |
| ss_low_rc | 1.71 | 11.64 | 56.8 to 58.1 | 0.05171 | missed by 3.4% |
| ff_high_rc | 1.89 | 8.436 | 41.8 to 42.4 | 0.04149 | met |
| ff, halved ramp reference | 1.89 | 5.649 | 56.0 to 56.7 | 0.05550 | missed by 11% |

The full-code supply current is about 521 units at every corner (0.05548 mW / 1.89 V / 56.3 nA at ff).

## Cause
Both DACs run at every moment and are steered to vint or to their dump diodes, so in the up state the
source DAC feeds vint while the sink DAC draws its own full current from vdd through its dump diode.
The full-code supply current is therefore two full DACs, the P reference and the two keepers, 521
units. The LSB follows ib_ramp, and at 1.89 V the bench's bias gives 8.44 uA at ff_high_rc and 11.29 uA
at ff. To keep the LSB at 40 nA or more at ff_high_rc, the LSB at ff must be at least
40 × 11.29 / 8.44 = 53.5 nA, which makes the power 521 × 53.5 nA × 1.89 V = 0.0527 mW. The power row
at 1.89 V allows an LSB of at most 50.8 nA, so the LSB window that both rows leave is 1.27:1, against
a bias spread of 1.34:1 at 1.89 V. No gain of the pump meets both rows while both DACs run in the up
state.

The halved reference does not help, because ib_ramp is drawn from the bias block's own supply, and
only the P reference, the keepers and the two DACs are on the pump's supply. It would lower only the
bias block's own current.

## Fix
None that keeps both DACs running in every state. What is left:
- the sink DAC turned off while rup is high (the up state), which makes the full-code power one DAC
  current (about 0.028 mW at ff). Its ndac node and unit drains then collapse, and the next down
  pulse must first recharge them, which costs charge against the 1 fC of an isolated code-1 fire (held
  within 3% in the spread mode). It needs a transient check of code-1 fires after an up pulse on the
  model bench before it can be used, and was not tried here;
- a bias spread into the ramp pump of at most 1.27:1 at 1.89 V, from the bias block.
