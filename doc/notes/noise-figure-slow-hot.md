# Noise figure: 0.04 dB over the stretch limit at slow_hot

## 1. Failure

After the noise estimate took the source's gain to the collectors from the running circuit, the stretch row noise_figure read 9.04, 8.32, 12.04 and 10.64 dB at tt, slow_cold, slow_hot and fast_hot against at most 12 dB (clean-clone sign-off run of commit 9983e08). The p1db row was met at every corner, -13.3 to -13.8 dBm (model).

## 2. Cause

At slow_hot the pre-amplifier's own noise figure is 3.58 dB, and the mixer's and IF buffer's noise, referred to the input through the running circuit's gain, makes up the other 86 % of the noise factor (15.96 in all, 2.28 of it from the pre-amplifier, noise bench at slow_hot). The pre-amplifier gave 11.34 dB from the port to the collectors there, the least of the four corners, with a 100 ohm de-Q in parallel with the mixer core's 216 ohm a side.

## 3. Design points

The collector de-Q sets the pre-amplifier's gain, and so trades the noise figure against the mixer's compression. Three design points were run beside the 100 ohm design, differing only in the de-Q rppd's length (conv, noise and sparam at each corner on copies of commit 052eacb, 2026-12-21). Each cell gives the worst corner.

| de-Q | rppd length (um) | NF, slow_hot (dB) | P1dB, worst (dBm) | gain, tt (dB) | S11, worst (dB) |
|---|---|---|---|---|---|
| 100 ohm | 2.85 | 12.04 | -13.8 (slow_cold) | 7.19 | -12.2 |
| 110 ohm | 3.12 | 11.75 | -14.04 (slow_cold) | 7.50 | -12.2 |
| 120 ohm | 3.43 | 11.47 | -14.31 (slow_cold) | 7.80 | -12.3 |
| 130 ohm | 3.73 | 11.23 | -14.55 (fast_hot) | 8.06 | -12.3 |

The trimmed codes stayed at 6, 7, 7 and 6, and the least mu at 1.215 to 1.218. The 100 ohm figures are those of the clean-clone run of commit 9983e08.

## 4. Fix

The de-Q was raised to 120 ohm (w = 8 um, l = 3.43 um), the point that keeps the most margin on both stretch rows at once: 0.53 dB on the noise figure and 0.69 dB on P1dB. The pre-amplifier now gives 12.69, 12.46, 11.85 and 12.49 dB at tt, slow_cold, slow_hot and fast_hot (make compression, 2026-12-21, commit 08338a2), inside the stage budget's 1.5 dB spread and 13 dB ceiling. Two costs came with it. The mixer's share of the compression at -15 dBm grew from 0.48 to 0.59 dB to 0.56 to 0.71 dB (doc/notes/mixer-compression-share.md). The pre-amplifier's peak Vce at fast_hot reaches the model's 1.6 V at -10 dBm of RF input, so the absolute maximum RF input fell from -10 to -11 dBm (overdrive bench, same commit).
