# Ramp pump bench on the bias block: LSB, power and monotonicity

## What was run
The ramp pump bench (benches/cp_ramp.sp) with each of its three pump copies fed by its own bias block,
the bias's other three outputs in receiving diodes, on the schematics of commit 80776f8. It was run with
`signoff sim signoff/clodra.toml cp_ramp --corner C` at tt, ss and ff and with `signoff sim
crossings/crossings.toml cp_ramp --corner C` at the four crossings, each with its ten mismatch samples,
except ff_high_rc, which was run without samples (`--samples 0`). The same runs on commit 6fbf170, where
an ideal 10 uA source fed each copy, all with samples, are the comparison. circuits/ was not changed.

## What was seen
| Corner | ib (uA) | LSB, 10 uA source (nA) | LSB, bias block (nA) | Power, 10 uA source (mW) | Power, bias block (mW) | Falling steps under mismatch, 10 uA source | Same, bias block |
|---|---|---|---|---|---|---|---|
| tt | 10.26 | 49.45 to 50.06 | 50.73 to 51.37 | 0.04677 | 0.04799 | 0 | 1 (sample 1) |
| ss | 8.552 | 49.16 to 49.98 | 42.18 to 42.76 | 0.04446 | 0.03807 | 0 | 1 (sample 1) |
| ff | 12.20 | 49.56 to 50.21 | 60.42 to 61.22 | 0.04915 | 0.05993 | 1 (sample 2) | 1 (sample 1) |
| slow_cold | 8.132 | 48.69 to 49.90 | 39.80 to 40.59 | 0.04405 | 0.03587 | 0 | 1 (sample 1) |
| fast_hot | 11.39 | 49.37 to 50.12 | 56.19 to 57.06 | 0.04601 | 0.05217 | 0 | 1 (sample 1) |
| ss_low_rc | 12.81 | 49.16 to 49.98 | 61.89 to 63.98 | 0.04446 | 0.05683 | 0 | 0 |
| ff_high_rc | 8.764 | 49.56 to 50.21 | 43.46 to 44.03 | 0.04915 | 0.04310 | 1 (sample 2) | not run |

The LSB range spans the six curves (up and down at three vint levels). With the bias block these rows are
missed:
- cp_ramp_lsb (40 to 60 nA) at ff by 2.0%, at ss_low_rc by 6.6% and at slow_cold by 0.5%;
- cp_ramp_power (0.05 mW) at ff by 20%, at fast_hot by 4.3% and at ss_low_rc by 14%;
- cp_ramp_nonmono_mismatch (0 falling steps) at tt, ss, slow_cold and fast_hot, with one falling step in
  sample 1. On the 10 uA source it was missed at ff and ff_high_rc.

cp_ramp_dnl, cp_ramp_nonmono, cp_ramp_updown and cp_ramp_leak stay met at every corner and crossing.

## Cause
The LSB and the full-code power follow ib (4.8 to 5.0 nA of LSB and 4.4 to 4.9 uW per uA of ib). The
bias spread into the pump, 8.13 to 12.81 uA, is 1.58:1, wider than the LSB window of 1.5:1, so no gain
of the pump fits it. The power row at ff (1.89 V) holds only up to about 10.2 uA.

The falling step is the DAC's own matching and not the bias. In sample 1 it lies at code 128 of the down
curve at 0.47 vdd (DNL -1.21 LSB at tt). The draw of every sample changes once the bias devices are in
the netlist, since the DNL at code 128 of each copy differs completely between the two sets of runs, and
the worst |DNL| under mismatch at a corner is 0.79 to 1.21 LSB in the first set and 0.92 to 1.41 LSB in
the second. In each set about one copy in thirty falls at the MSB.

## Fix
None is made in the bench. What would mend it, for the blocks' owners:
- the bias held within about 8.2 to 12.0 uA into the ramp pump at every corner and crossing for the LSB
  row, and below about 10.2 uA at ff for the power row;
- or a ramp pump whose full-code power does not grow with ib as fast, for example with the idle DAC
  turned off, which must still keep its reference settled (failure note on the slow start of the P
  reference at 8 bits);
- better MSB matching in the DAC (larger units or a segmented MSB), since a falling step in one copy of
  thirty fails the mismatch row whatever the bias does.

## CPU
With signoff's ngspice settings, the dc code sweep starts dynamic gmin stepping at every point once
the bias blocks are in the deck at ff (515 starts in 10 of the 11 runs, against 1 to 22 before). CPU
seconds of `signoff sim` with its samples (user and system, signoff's own Python included) rose from 87
to 157 at tt, where CI runs the samples, from 73 to 1209 at ff and from 68 to 606 at slow_cold. The
other corners took 101 to 155, and ff_high_rc without samples 11.

A short deck of one bias block with its four diode loads, swept over a source that drives nothing, shows
the same stepping at ff with the `.spiceinit` that signoff writes, but not with `set ngbehavior=hsa`
alone, so `set ng_nomodcheck` takes part. Removing any one of eight bias devices tried from a copy of
that deck removes it. It was not traced further.
