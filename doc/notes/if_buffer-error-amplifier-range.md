# IF buffer: level loop's amplifier out of range at fast_hot

## 1. Failure

A five-transistor error amplifier driving the tail gates directly held the output level 20 to 36 mV off its reference at fast_hot (if_buffer_block, scratch runs of 2026-12-21).

## 2. Cause

The tail gates sit near 0.6 to 0.7 V at 1.32 V, while the amplifier's common source sat near 0.8 V, so its output-side input device had about 0.12 V of Vsd, and the amplifier's gain fell to 6 to 10.

## 3. Fix

Both NMOS loads are diodes and the output is mirrored to CONTROL, so the amplifier's own nodes no longer follow the tail gates. The level's error is 0.5 to 5 mV, and the loop has 17 to 32 dB of DC gain and 66 to 80 degrees of phase margin over the corners (if_buffer_block, extracted).
