# OTA bench on the bias block: power at the hot crossings

## What was run
The OTA bench (benches/ota.sp) with each of its five OTA copies fed by its own bias block, the bias's
other three outputs in receiving diodes, on the schematics of commit 80776f8. It was run with `signoff
sim signoff/clodra.toml ota --corner C` at tt, ss and ff and with `signoff sim crossings/crossings.toml
ota --corner C` at the four crossings. The same runs on commit 6fbf170, with an ideal 10 uA source into
each copy, are the comparison. circuits/ was not changed.

## What was seen
| Corner | ib (uA) | ota_power, 10 uA source (mW) | ota_power, bias block (mW) | ota_source, bias block (uA) | ota_sink, bias block (uA) | ota_ugb, bias block (MHz) |
|---|---|---|---|---|---|---|
| tt | 10.26 | 0.3792 | 0.3886 | 256.8 | 241.4 | 183.1 |
| ss | 8.569 | 0.3642 | 0.3154 | 175.9 | 164.7 | 106.7 |
| ff | 12.19 | 0.3948 | 0.4770 | 345.1 | 322.3 | 284.5 |
| slow_cold | 8.128 | 0.3033 | 0.2544 | 216.2 | 231.0 | 141.1 |
| fast_hot | 11.39 | 0.3854 | 0.4354 | 219.2 | 191.0 | 183.2 |
| ss_low_rc | 12.85 | 0.3655 | 0.4608 | 239.0 | 223.3 | 209.8 |
| ff_high_rc | 8.749 | 0.3934 | 0.3461 | 273.5 | 257.9 | 164.0 |

ota_power (0.4 mW) is missed at fast_hot by 8.9% and at ss_low_rc by 15%. The sign-off configuration judges
the row at tt alone, where it is met. At ff, where it is not judged, the power is 0.477 mW. Every other
row of the bench is met at every corner and crossing. The closest are ota_sink at ss, 3% above 160 uA,
and ota_ugb at ss, 7% above 100 MHz.

## Cause
The OTA's supply current is about 21 times ib, so its power follows the bias (31 to 40 uW per uA of ib
over the seven runs). The 0.4 mW budget holds up to about 10.5 uA at fast_hot and 11.2 uA at ss_low_rc,
while the bias gives 11.4 and 12.8 uA there.

## Fix
None is made in the bench. The OTA has little room on its own, since the drive rows at ss need at
least about 8.3 uA and the power row at most 10.1 uA at ff_high_rc (1.89 V). A bias held within about
8.4 to 10.1 uA into the OTA at every corner and crossing meets both, or the OTA's current must rise
less than in proportion to ib.
