# Pre-amplifier mirror headroom

## 1. Failure

With the pair at Nx = 4 and a 3.8 ohm emitter ballast, the mirror gave 2.6 mA a side at tt instead of 3.5 mA. Raising the reference ballast to make up the difference pushed IPRE above 0.92 V at slow_cold, which would leave the bias PMOS less than 0.16 V.

## 2. Cause

IPRE sits one pair Vbe plus the pair's ballast drop above VSS, whatever the reference does. At slow_cold an Nx = 4 device at 2.7 mA already needs about 0.91 V, so no more than a few millivolts of external ballast fit. The device's own emitter resistance (7.1 ohm at Nx = 4) carries 25 mV and is most of the ballast there is.

## 3. Fix

The pair was moved to Nx = 6, which lowers Vbe by about 10 mV and the thermal resistance to 2.25 K/mW. The external ballast is 3.8 ohm in the pair and 59 ohm in the Nx = 1 reference. The figures below were measured with the block testbench.

| corner    | Ic a side (mA) | IPRE (V) | ratio Ic / Iref |
|-----------|----------------|----------|-----------------|
| tt        | 3.48           | 0.866    | 8.11            |
| slow_cold | 2.66           | 0.917    | 7.95            |
| slow_hot  | 4.11           | 0.834    | 7.94            |
| fast_hot  | 4.50           | 0.801    | 8.30            |

Self-heating raises the pair current by 6.0% at tt, 4.0% at slow_cold and 8.9% at fast_hot, against the same circuit with the model's self-heating switched off.
