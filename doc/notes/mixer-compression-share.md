# Mixer: compression share over its budget at -15 dBm

## 1. Failure

The stage budget gives the mixer 0.3 dB of compression at -15 dBm, out of 0.7 dB in sum. The redesigned macro's mixer compressed by 0.53, 0.48, 0.49 and 0.59 dB at tt, slow_cold, slow_hot and fast_hot with the 100 ohm collector de-Q (make compression, extracted core, 2026-12-21, commit 32c5b4d), and the stages added to 0.69, 0.66, 0.60 and 0.78 dB. With the 120 ohm de-Q that the noise figure needs (doc/notes/noise-figure-slow-hot.md) the mixer compresses by 0.63, 0.56, 0.58 and 0.71 dB and the stages add to 0.81, 0.76, 0.69 and 0.93 dB (make compression, commit 08338a2). The p1db row is met at every corner (-14.31 dBm at worst, model, run E of the datasheet).

## 2. Cause

The RF swing on the switch terminals modulates the switches' overdrive. It is set by the pre-amplifier's gain and the LO swing at the gates, and the LO swing is held back by the LO pair's stress limit.

## 3. Attempts

The design points below were each run at tt with single tones of -40 and -15 dBm at the trimmed code (sweep bench, extracted core).

| design point | LO at the gates (V) | pre-amplifier (dB) | collectors at -15 dBm (V, peak differential) | mixer compression (dB) |
|---|---|---|---|---|
| landed design | 0.40 | 14.5 | 0.41 | 1.65 |
| flat LO swing, landed pre-amplifier | 0.59 | 14.6 | 0.41 | 0.96 |
| flat LO swing, pre-amplifier at 12.1 dB | 0.59 | 12.1 | 0.29 | 0.53 |
| as above, 120 ohm de-Q (kept) | 0.59 | 12.7 | 0.31 | 0.63 |

A higher gate bias code lowers it by about 0.1 dB (codes 4 to 10 gave 0.95 to 0.86 dB at the second point), at a cost in gain that the trim does not take. The pre-amplifier's gain is set by the noise figure at slow_hot, which needed more of it (12.04 dB against 12 dB with the 100 ohm de-Q, doc/notes/noise-figure-slow-hot.md), and more LO swing breaks the stress rows, so the share stays in signoff/pending.
