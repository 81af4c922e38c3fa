# Pump bench on the bias block: pump currents at ss_low_rc

## What was run
The pump bench (benches/cp.py) with every pump copy fed by its own bias block, the bias's other three
outputs in receiving diodes, on the schematics of commit 80776f8. It was run with `signoff sim
signoff/clodra.toml cp --corner C` at tt, ss and ff and with `signoff sim crossings/crossings.toml cp
--corner C` at the four crossings. The same seven runs on commit 6fbf170, where an ideal 10 uA source fed
each pump, are the comparison. circuits/ was not changed.

## What was seen
| Corner | ib into the pump (uA) | cp_ip, 10 uA source (uA) | cp_ip, bias block (uA) | cp_ii, 10 uA source (uA) | cp_ii, bias block (uA) |
|---|---|---|---|---|---|
| tt | 10.23 | 81.06 | 82.93 | 20.27 | 20.73 |
| ss | 8.542 | 80.59 | 69.00 | 20.15 | 17.25 |
| ff | 12.16 | 81.68 | 99.01 | 20.42 | 24.75 |
| slow_cold | 8.108 | 79.67 | 64.76 | 19.92 | 16.19 |
| fast_hot | 11.35 | 81.15 | 91.94 | 20.29 | 22.99 |
| ss_low_rc | 12.80 | 80.59 | 102.8 | 20.15 | 25.70 |
| ff_high_rc | 8.725 | 81.68 | 71.40 | 20.42 | 17.85 |

cp_ip (60 to 100 uA) is missed by 2.8% and cp_ii (15 to 25 uA) by 2.8% at ss_low_rc. Every other row of
the bench is met at every corner and crossing. cp_ip at ff is 1% inside its limit.

## Cause
The pump copies its ib with a gain of 7.99 to 8.18 (cp_ip over ib) over the seven runs, so its current
follows the bias block. At ss_low_rc the low resistor corner raises the bias's reference current (the
bias bench gives 12.67 uA into its own diode there), and the pump's diode, at a lower voltage, takes
12.80 uA. The bias spread of 8.11 to 12.80 uA into the pump is 1.58:1, while the cp_ip window is 1.67:1,
so the window holds it only for a gain of 7.41 to 7.81.

## Fix
None is made in the bench, since the bench now shows the loop's real pump current. Either mend needs a
circuit change, which is left to the blocks' owners:
- the bias held within 7.5 to 12.45 uA into the pump at every corner and crossing, which is about 12.3 uA
  in the bias bench's own diode, tighter than that bench's 12.5 uA row;
- or the pump's gain cut by about 4%, to near 7.8 (cp_ip about 62 to 99 uA over the present spread, scaled from these runs).
