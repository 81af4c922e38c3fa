# cp_ramp: MSB step short at ss with minimum code switches

## What was run
The cp_ramp bench (codes 0 to 255, up and down, three vint levels) at tt, ss and ff through
`signoff sim`, on the schematic of the 8-bit pump with every code switch at the minimum size
(W/L = 0.42/0.15, one finger for every bit).

## What was seen
tt and ff met every row. At ss the source DAC missed the DNL row at the 127 to 128 step.

| Curve at ss | Mean LSB (nA) | Worst DNL (LSB) | Code of the worst step |
|---|---|---|---|
| up at 0.28 vdd | 49.51 | -0.22 | 127 |
| up at 0.47 vdd | 49.45 | -0.22 | 127 |
| up at 0.67 vdd | 48.60 | -0.51 | 127 |
| down, worst level | 49.95 | 0.09 | |

The step is short at every vint level, so it is systematic and not a mismatch draw. The bit 7
switch carried 6.4 uA through one minimum finger, while bit 4 carries 0.8 uA through the same
device, so the MSB units saw a lower source-drain voltage than the units of the lower bits. At
ss, 1.71 V and vint at 0.67 vdd the P units have only about 0.3 V left, and the shortfall grew
to half an LSB.

## Fix
The switches of bits 5, 6 and 7 have 2, 4 and 8 fingers, one for every 0.8 uA as in bit 4, in
both DACs. With this change the cp_ramp bench (`signoff sim`, schematic) gave a worst DNL of
0.008 LSB at tt, 0.023 LSB at ss (up at 0.67 vdd) and 0.005 LSB at ff.
