# Gate bias DAC: selection tree resistance at slow_cold

## 1. Failure

With the transmission gates of the first DAC (NMOS 0.5 um, PMOS 1 um), VG had a source resistance of up to 870 kohm at slow_cold. The LO's start-up charge on the 0.94 pF VG decoupling cap would then recover with a time constant near 0.9 us, which is much longer than the 5 ns before a transient's window. The table below gives the largest source resistance over the 16 codes (0.1 uA drawn from VG in a copy of the DAC fed by the real bias block, as in benches/dac_block.sp).

| gates, NMOS / PMOS | tt (kohm) | slow_cold (kohm) | code of the largest, slow_cold |
|--------------------|-----------|------------------|--------------------------------|
| 0.5 um / 1 um      | 53        | 870              | 8                              |
| 2 um / 4 um        | 19        | 198              | 6                              |
| 4 um / 8 um        | 15        | 104              | 6                              |
| 8 um / 16 um       | 13        | 53               | 6                              |

## 2. Cause

At slow_cold the taps that the trim uses lie between 0.55 and 0.63 V with a 1.08 V supply. The NMOS of each gate then has about 0.5 V of gate drive and the PMOS about 0.55 V, both near their thresholds at ss and -40 C with body effect. Four gates are in series between the tap and VG.

## 3. Fix

The gates were widened to 8 um NMOS and 16 um PMOS (four 2 um and 4 um fingers). The source resistance at slow_cold is now 53 kohm at most and about 20 to 35 kohm over codes 8 to 11. The mean VG that conv prints over its window lies within 1.0 mV of the DC value from dac_block at the best code of every corner, against a step of 15.3 mV or more.
