# IF buffer bench: bias stand-in off by up to 20 %

## 1. Failure

The block bench drew its tail reference from an ideal source of 50 uA times T / 300.15 K. The bias block's IIF sink gave 51.1 uA at tt, 32.3 uA at slow_cold, 53.1 uA at slow_hot and 75.6 uA at fast_hot (`signoff sim signoff/rakora.toml bias_block --corner C`, schematic), so the stand-in ran 20 % high at slow_cold and 16 % low at fast_hot.

## 2. Cause

The reference current is n UT ln(8) / R with R an rppd. The stand-in followed UT alone and left out the rppd. With its temperature coefficient, the reference resistor is 9 to 12 % higher at the slow corners (wcs) and 9 % lower at fast_hot (bcs).

## 3. Fix

The stand-in is now a PTAT voltage across an rppd of the reference's own body (w = 1 um, l = 40 um), mirrored into IBIAS. It gives 50.0, 35.7, 56.5 and 68.9 uA at tt, slow_cold, slow_hot and fast_hot. The remaining spread against the bias block (n moves with the corner) is within about 10 %, and the bench parameter ibias_scale covers it. A 10 % change of current moves the buffer's gain by about 0.5 dB, because the output level I R tracks it.
