# IF buffer: output level too high at fast_hot

## 1. Failure

A reference diode in moderate inversion, fed from a PTAT current at bcs, held the output level at 0.30 V at fast_hot, which left 8 mV of pair saturation margin and a 1 dB point of 0.19 V (if_buffer_block, scratch runs).

## 2. Cause

In moderate inversion the diode's Vsg carries an overdrive that rises with the PTAT current, so the level did not fall with |Vtp| at the hot, fast corner.

## 3. Fix

A lower-density diode (40 um at about 10 uA) sits a small PTAT margin under |Vtp|, and a divider halves it. The level is 0.249, 0.242, 0.240 and 0.226 V at slow_cold, tt, slow_hot and fast_hot.
