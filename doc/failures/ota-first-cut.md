# OTA: first cut misses offset, output current and power

## What was run
A symmetrical single-stage OTA with complementary input pairs (lvt NMOS, 8/0.15 um, and PMOS, 16/0.15 um), a 48 uA tail steered from the P pair to the N pair by a current switch referred to about vdd/3, and output mirrors of ratio 4. The OTA bench loads it with R1 and C2 from the kit.

## What was seen
| Row | tt | ss | ff |
|---|---|---|---|
| ota_ugb_mhz (min 100) | 225 | 172 | 289 |
| ota_offset_mv (max 10) | 22.2 | 25.2 | 24.2 |
| ota_isrc_ua (min 160) | 101 | 97 | 98 |
| ota_isnk_ua (min 160) | 82 | 68 | 89 |
| ota_power_mw (max 0.4) | 0.46 | 0.44 | 0.49 |

The first version used 0.3 um PMOS mirrors and no compensation capacitor and peaked by 8 to 14 dB. With 0.15 um mirrors the offset rose to 65 mV because the output resistance fell. The present version has 0.2 um PMOS mirrors and 1 pF at the output, which removed the peaking.

## Cause
The PMOS thresholds (about 0.8 V at 0.2 um and 1 V at 0.5 um) leave the N pair little drain voltage when vin is near 0.67 of vdd, and the P pair runs out of tail headroom above about 0.6 V. The current limits occur at the ends of the input range, where one pair works alone.

## Fix
The N pair now pulls on low-voltage cascode mirrors whose 0.15 um PMOS keep pa near 1 V, and the current switch compares against 0.43 of vdd, so the P pair keeps its whole tail at the bottom of the range. The output current comes from an adaptive tail rather than from the quiescent current. The tail is 40 uA at rest and the output ratio is 6. The two class-AB versions that led there have notes of their own (OTA: first class-AB version peaks by up to 12 dB, and OTA: adaptive tail at B = 4 delivers only 142 uA).
