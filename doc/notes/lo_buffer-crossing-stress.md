# LO buffer: stress at the crossing of slow transistors and bcs passives

## 1. Failure

At +3 dBm of LO the LO pair's peak Vds reaches 1.557 V at slow_cold_bcs (ss transistors, bcs passives and HBT, 1.08 V, -40 C), against the 1.5 V that the rows lo_stress_vds and lo_stress_vdg hold at fast_hot, where it is 1.471 V (make crossings, 2026-12-21).

## 2. Cause

The flat core's current follows its rsil resistor's process, 0.754 times from wcs to bcs, while the de-Q rppd and the coil loss follow it only in part. At this crossing the LO buffers get 38 % more current than at slow_cold, 164.7 against 119.1 uA, and the slow transistors at 1.08 V put the tail lowest (0.30 V).

## 3. Fix

Not yet. A tail divider of 1.3 kohm in place of 1.7 kohm raised the tail and gave 1.542 V (scratch run). A flat current whose process follows the de-Q resistor's would hold the swing at both crossings, and the case stands in signoff/pending until then.
