# cp_ramp: falling MSB step under mismatch, and the segmented top

## What was run
On the bias block, the binary ramp pump of commit 5a6673c missed cp_ramp_nonmono_mismatch at tt with one
falling step at code 128 in sample 1 (`signoff sim signoff/clodra.toml cp_ramp --corner tt`, schematic).
The MSB step compares 128 units with the 127 below them, so with about 2.3% a P unit its sigma is about
0.37 LSB, and roughly one copy in thirty falls.

We switched the top three bits as seven equal segments of 32 units in thermometer code, decoded inside
the cell from code7, code6 and code5 with static gates (NOR3, NOR2, AOI21, OAI21, NAND2, NAND3 and their
inverters). Segment 4 takes code7 and its inverter directly. Every segment switch has two fingers, as
bit 5 had, so the fingers per microamp are unchanged. Bits 4 to 0 stay binary. A major carry now compares
one segment with the 31 units below it, about 0.18 LSB sigma for the P side.

The bench was then run with `signoff sim` and its ten mismatch samples at tt, ss and ff
(signoff/clodra.toml) and at the four crossings (crossings/crossings.toml), schematic. Seven segments
doubled the CPU of the bench (failure note on the CPU of the code sweep), so we tried the top two bits
alone, three segments of 64 units decoded by a NOR2 and a NAND2 with their inverters, with segment 2 on
code7 and bit 5 binary again. That pump (commit 06997d9) was run the same way, and once more at tt with
30 samples of another seed (`--samples 30 --seed 30`). It fell once in those 30 samples, so the seven
segments came back (commit ea67d20), and the same 30-sample run was made on them.

## What was seen
Seven segments of 32 units (commit 6c22c5b with KLU, ff_high_rc on commit d1db584 without it; KLU gave the
same figures as the default solver at ff and slow_cold):

| Corner | ib (uA) | LSB (nA) | DNL (LSB) | Up/down (%) | Leakage (nA) | Power (mW) | Worst DNL, 10 samples (LSB) | Falling steps, 10 samples | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.7462 | 48.2 to 48.797 | 0.0075 | 1.23 | 0.0011 | 0.045589 | 0.3145 to 0.6072 | 0 | 311 |
| ss | 8.6687 | 42.749 to 43.337 | 0.0184 | 1.327 | 0.0010 | 0.038621 | 0.2691 to 0.5165 | 0 | 286 |
| ff | 11.294 | 55.938 to 56.673 | 0.005 | 1.305 | 0.0011 | 0.055478 | 0.3633 to 0.6791 | 0 | 367 |
| slow_cold | 8.6812 | 42.441 to 43.326 | 0.0203 | 2.064 | 0.0010 | 0.03828 | 0.3484 to 0.6818 | 0 | 366 |
| fast_hot | 10.944 | 54.007 to 54.838 | 0.3489 | 0.904 | 0.0010 | 0.050867 | 0.4508 to 0.8811 | 0 | 254 |
| ss_low_rc | 11.636 | 56.776 to 58.127 | 0.0506 | 2.322 | 0.0010 | 0.051705 | 0.2634 to 0.4654 | 0 | 248 |
| ff_high_rc | 8.4362 | 41.842 to 42.392 | 0.0054 | 1.304 | 0.0011 | 0.041493 | 0.4107 to 0.7506 | 0 | 244 |

Three segments of 64 units (commit 06997d9):

| Corner | ib (uA) | LSB (nA) | DNL (LSB) | Up/down (%) | Leakage (nA) | Power (mW) | Worst DNL, 10 samples (LSB) | Falling steps, 10 samples | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.7462 | 48.2 to 48.797 | 0.0075 | 1.23 | 0.0011 | 0.045587 | 0.3625 to 0.7687 | 0 | 152 |
| ss | 8.6687 | 42.749 to 43.337 | 0.0184 | 1.327 | 0.0010 | 0.038595 | 0.309 to 0.6557 | 0 | 191 |
| ff | 11.294 | 55.938 to 56.673 | 0.005 | 1.305 | 0.0011 | 0.055477 | 0.4209 to 0.8594 | 0 | 180 |
| slow_cold | 8.6812 | 42.441 to 43.326 | 0.0203 | 2.064 | 0.0010 | 0.03828 | 0.3844 to 0.8608 | 0 | 203 |
| fast_hot | 10.944 | 54.007 to 54.838 | 0.3489 | 0.904 | 0.0010 | 0.050367 | 0.5228 to 0.9041 | 0 | 192 |
| ss_low_rc | 11.636 | 56.776 to 58.127 | 0.0506 | 2.322 | 0.0010 | 0.051678 | 0.2755 to 0.5938 | 0 | 160 |
| ff_high_rc | 8.4362 | 41.842 to 42.392 | 0.0054 | 1.304 | 0.0011 | 0.041493 | 0.476 to 0.9497 | 0 | 145 |

The LSB range spans the six curves, and the CPU column is that of the whole `signoff sim` run with its
samples (failure note on the CPU of the code sweep). Every row but cp_ramp_power is met at every corner
and crossing with both pumps. The nominal DNL at fast_hot (0.35 LSB) is at code 16 of the up curves,
where the up current at code 0 is already 87 to 148 nA. It is the same with seven and three segments
and was not traced further.

The margin against a falling step lies in the DNL at the carries into a segment. We took the DNL of
every up and down curve of every sample at those codes, fitted a normal spread and read the chance that
a carry falls below -1 LSB:

| Pump | Corner | Carries | Up: sigma (LSB) | Down: sigma (LSB) | Most negative (LSB) | Chance of a fall a carry, worst side |
|---|---|---|---|---|---|---|
| seven segments | tt | 210 a side | 0.161 | 0.248 | -0.544 | 2.1e-5 |
| seven segments | ff_high_rc | 210 a side | 0.211 | 0.307 | -0.687 | 4.5e-4 |
| three segments | tt | 90 a side | 0.235 | 0.294 | -0.679 | 3.3e-4 |
| three segments | ss | 90 a side | 0.207 | 0.252 | -0.582 | 3.5e-5 |
| three segments | ff | 90 a side | 0.273 | 0.328 | -0.758 | 1.1e-3 |
| three segments | slow_cold | 90 a side | 0.243 | 0.330 | -0.763 | 1.2e-3 |
| three segments | fast_hot | 90 a side | 0.234 | 0.251 | -0.580 | 3.2e-5 |
| three segments | ss_low_rc | 90 a side | 0.183 | 0.228 | -0.528 | 5.6e-6 |
| three segments | ff_high_rc | 90 a side | 0.308 | 0.363 | -0.839 | 2.9e-3 |

The sink side sets the margin in these runs. A sample holds three copies, each with three carries a
side into a segment of 64 or seven into a segment of 32. From the fits, at tt about one sample in 330
would fail the row with three segments and one in 2300 with seven, and at ff_high_rc one in 40 and one
in 100. These chances come from a normal fit to 90 or 210 points and are rough in the tail. The binary
pump fell in about one copy in thirty (failure note on the ramp pump bench on the bias block).

With 30 samples of seed 30 at tt (`signoff sim signoff/clodra.toml cp_ramp --corner tt --samples 30
--seed 30`), the two pumps compare as follows:

| Pump | Commit | Falling steps | Worst abs. DNL (LSB) | Most negative DNL (LSB) | Sigma at the carries, up / down (LSB) | CPU (s) |
|---|---|---|---|---|---|---|
| three segments | 06997d9 | 1 (sample 300009, up at 0.47 vdd, code 192, DNL -1.065) | 1.065 | -1.065 | 0.256 / 0.296 | 500 |
| seven segments | ea67d20 | 0 | 0.666 | -0.616 (code 192, down at 0.28 vdd) | 0.181 / 0.201 | 791 |

Both ran with `-j 2`, so the CPU is of 31 runs. With seven segments the nearest carry stays 0.38 LSB
from a fall, and the fit puts a fall at about 5 sigma of the sink side.

## Cause
The falling step was the binary MSB's matching and not the bias. Segmenting the top three bits cuts
the units that change at the worst carry from 255 to 63, and the top two bits to 127, which was not
enough for the row at 30 samples.

## Fix
The seven segments of 32 units are kept, at the CPU cost given in the failure note on the CPU of the
code sweep. The model bench reads the bit weights from single-bit codes (32, 64 and 128 turn on one,
two and four segments), so its interface is unchanged. At ff_high_rc, where the bench runs no samples,
the sink side still leaves about one sample in 100 with a falling step by the fit above; larger sink
units at the carries would be the next step.
