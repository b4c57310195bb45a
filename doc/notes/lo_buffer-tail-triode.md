# LO buffer: tail in triode with a divider gate bias

## 1 Failure

The first cut biased the pair gates from an rppd divider at 0.6 of VDD (0.72 V at tt). The operating point at tt left the tail node at 0.11 V, so the mirror was in triode and carried 0.82 mA in place of 1.5 mA.

## 2 Cause

The pair (16 um, 0.13 um) needs about 0.69 V of Vgs at 0.75 mA at tt and about 0.77 V at ss. A divider follows VDD and not the threshold, and VDD is lowest exactly where the threshold is highest (slow_cold), so no single ratio holds the tail Vds across the corners.

## 3 Fix

The gate bias now comes from a replica half circuit. A 1/4 copy of IBIAS is turned round by a PMOS mirror into a diode-connected pair device at the pair current density (XM8), which sits on a 5.9 kohm rppd (XR6). The gate bias is then one pair Vgs above about 0.22 V, and the tail Vds holds over the threshold corners. The pair was widened to 24 um to lower its Vgs and keep the PMOS mirror in saturation at 1.08 V.

The measured tail node after the fix is given in the following table.

| corner | tail DC (V) | tail minimum in the LO cycle (V) |
|---|---|---|
| tt | 0.251 | 0.266 |
| slow_cold | 0.188 | 0.211 |
| slow_hot | 0.250 | 0.261 |
| fast_hot | 0.313 | 0.322 |
