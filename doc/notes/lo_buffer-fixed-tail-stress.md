# LO buffer: a fixed tail voltage overstressed the pair at fast_hot

## 1. Failure

With the tail held at a fixed replica voltage (I R, 0.32 V at fast_hot), a 40 um pair with a 0.67 V drain swing reached 1.61 V of peak Vds at +3 dBm of LO at fast_hot, past the project's 1.5 V limit and the kit model's 1.6 V (lo_buffer_block at lo_dbm=3, scratch runs of 2026-12-21).

## 2. Cause

The drains sit at VDD through the coils, so the off device's peak Vds is VDD plus the drain swing less the tail voltage. A tail that does not follow the supply gives 0.24 V more Vds at 1.32 V than at 1.08 V.

## 3. Fix

The replica's gate bias comes from a divider off VDD (XR7 with XM8 and XR6), so the tail sits near 0.74 (VDD - Vgs) and rises with the supply, while the slow corner's low supply still leaves the tail mirror 0.35 V. With XR7 at 1.7 kohm the peak Vds at +3 dBm is 1.471 V at fast_hot and at tt, with the bias block feeding the buffers (lo_buffer_block, `--at lo_dbm=3`).
