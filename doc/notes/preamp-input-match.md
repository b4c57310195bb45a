# Pre-amplifier input match

## 1. Failure

The first match, built from the base coil and the emitter coil alone, reached -13.4 dB worst case from 22 to 26 GHz at tt but only -9.1 dB at slow_hot.

## 2. Cause

The bottom plate of the 0.49 pF coupling cap puts about 50 fF across each pin. With the series arm left capacitive this shunt scaled the real input part down to about 17 ohm, and once the series arm was tuned inductive it scaled the real part up. The ratio therefore follows the residual reactance, which moves with Cpi. Cpi changes by some 15% between the wcs and bcs HBT corners (cje and tf), and the input Q of about 1.7 turned that into the failing S11.

## 3. Fix

A 31 fF cap_cmim from base to emitter on each side lowers the input Q and makes a fixed part of the input capacitance. The base coil was cut from 1.1 nH to 0.83 nH, and the pin shunt is used as the shunt arm of an L-match. The collector de-Q was raised from 52 ohm to 67 ohm to restore the 14 dB lost to the lower effective fT. The measured results are listed in the following table.

| corner    | worst S11, 22 to 26 GHz (dB) | gain at 24.1 GHz (dB) |
|-----------|------------------------------|-----------------------|
| tt        | -14.9                        | 14.1                  |
| slow_cold | -13.1                        | 13.5                  |
| slow_hot  | -11.2                        | 12.0                  |
| fast_hot  | -12.4                        | 14.2                  |
