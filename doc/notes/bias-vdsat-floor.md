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
