# Bias reference: NMOS ratioed pair left saturation

## 1. Failure

The first cut placed the ratioed pair (K = 8) and the rppd in the NMOS half of the beta multiplier, with the bulk of the wide device at VSS. The NMOS diode had to be made wide to reach weak inversion, and its gate voltage then fell to 78 mV at fast_hot. With a drain-source voltage of about two UT the diode was no longer saturated, so the IIF mirror gave more than twice its ratio and the loop no longer followed UT ln(K) / R. The table below gives the scratch runs (K = 8, both halves at L = 1 um, rppd of 20 to 27 squares). Here n_eff is the voltage across the rppd divided by UT ln(K).

| NMOS diode    | corner   | NG (mV) | n_eff | IIF / core |
|---------------|----------|---------|-------|------------|
| 20u / 1u      | tt       | 269     | 1.66  | 5.8        |
| 80u / 1u      | fast_hot | 78      | 1.57  | 8.3        |
| 160u / 1u     | slow_cold| 261     | 2.09  | 18         |

## 2. Cause

The low-voltage NMOS of SG13G2 has a threshold near 0.3 V at tt and lower at ff and 105 C. In weak inversion its gate-source voltage, which is also the drain voltage of the diode, drops below the four UT that saturation needs.

## 3. Fix

The ratioed pair and the rppd were moved to the PMOS half, where the threshold is higher. The wide device XMP2 sits in its own n-well tied to its source, so the loop sets I = n UT ln(K) / R. The NMOS half is a 1:1 mirror with L = 4 um at moderate density, which keeps NG between 0.32 and 0.37 V at every corner.
