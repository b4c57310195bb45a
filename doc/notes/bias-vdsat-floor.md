# Bias reference: IPRE source saturation voltage above 80 mV

## 1. Failure

The IPRE source XMP5 was to run in weak inversion with a saturation voltage under 80 mV at slow_cold. The PSP saturation voltage (vdss) of XMP5 is 96 mV at slow_cold, 127 mV at tt and up to 162 mV at fast_hot.

## 2. Cause

The PSP model of sg13_lv_pmos gives a floor of about 82 mV (four UT) at -40 C, however low the current density. The table below gives a scratch sweep at slow_cold with the output at VDD - 0.16 V.

| density (uA/um), L = 1 um | Vsg (mV) | vdss (mV) |
|---------------------------|----------|-----------|
| 0.02                      | 395      | 82        |
| 0.1                       | 443      | 91        |
| 0.2                       | 469      | 99        |
| 0.5                       | 514      | 119       |

Reaching 85 mV would need about four times the width of XMP5 (7 mm).

## 3. Fix

None in this cut. XMP5 runs at 0.15 uA/um at slow_cold and keeps 1.7 times its vdss at the 0.16 V headroom. The output compliance is measured directly instead. IPRE with its node at VDD - 0.16 V is 6.1 % below its value with the node at 0.6 V at slow_cold, and within 0.1 % of its value into the npn13G2 load at the same corner. The loss comes from drain-induced barrier lowering. Doubling the length of every PMOS reduced it to about 4 % in a scratch run, but that variant has not yet been checked with the present start-up branch.

## 4. Attempts

Three variants were run with `signoff sim signoff/rakora.toml bias_block --corner slow_cold` on 2026-12-21, each in a scratch copy of the project with spice/bias.sp changed as listed, and none was kept. Widening every PMOS of the mirror keeps the output ratios and lowers the current density.

| attempt | change to every PMOS of the reference and its outputs | IPRE vdss (mV) | reference current against n UT ln(8) / R |
|---|---|---|---|
| as built | none | 96 | -6.5 % |
| 1 | four times the width | 84.0 | -22.2 % |
| 2 | eight times the width | 81.8 | -24.7 % |
| 3 | four times the width and twice the length | 87.5 | -17.4 % |

The wider mirrors reach deeper weak inversion, so n falls and the reference current with it, past the 15 % band of the row startup_band, while vdss stays above 80 mV. With the model's floor near 82 mV at -40 C, the budget is out of reach on this kit, and the design keeps the as-built sizes, whose IPRE stays within 0.1 % of its value into the pre-amplifier's reference diode.
