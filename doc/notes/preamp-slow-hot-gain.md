# Pre-amplifier: 2.7 dB of gain lost at slow_hot

## 1. Failure

The pre-amplifier's gain from the port to the collectors fell from 14.5 dB at tt to 11.8 dB at slow_hot in the landed design (make compression, 2026-12-21), so slow_hot set the noise figure's worst corner.

## 2. Cause

Changing one corner setting at a time on the block bench at tt put 1.74 dB of the loss in the slow HBT model (0.78 dB of it in the larger base-collector capacitance alone) and 0.85 dB in the temperature, with the resistor corner giving 0.44 dB back. The mirror ratio (7.9 to 8.3) and the load hardly moved. The coupling cap's bottom plate put about 50 fF across the pin, which made an L-match whose series arm resonated near 20 to 21 GHz, so the gain from the pins fell by about 1 dB/GHz across the band. Slower, larger device capacitances moved that resonance and the S11 null down by about 8 %.

## 3. Fix

The base coil comes first and the coupling cap's bottom plate faces the base, so the pin carries no shunt and the gain is set by the load over the degeneration's reactance. The block bench gives 11.66, 11.67, 10.86 and 11.40 dB at tt, slow_cold, slow_hot and fast_hot with the 100 ohm de-Q.
