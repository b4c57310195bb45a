# Mixer: compression share over its budget at -15 dBm

## 1. Failure

The stage budget gives the mixer 0.3 dB of compression at -15 dBm, out of 0.7 dB in sum. The redesigned macro's mixer compresses by 0.53, 0.48, 0.49 and 0.59 dB at tt, slow_cold, slow_hot and fast_hot (make compression, extracted core, 2026-12-21), and the stages add to 0.69, 0.66, 0.60 and 0.78 dB. The p1db row is met at every corner (-13.3 to -13.8 dBm, model).

## 2. Cause

The RF swing on the switch terminals modulates the switches' overdrive. It is set by the pre-amplifier's gain and the LO swing at the gates, and the LO swing is held back by the LO pair's stress limit.

## 3. Attempts

The three design points below were each run at tt with single tones of -40 and -15 dBm at the trimmed code (sweep bench, extracted core).

| design point | LO at the gates (V) | pre-amplifier (dB) | collectors at -15 dBm (V, peak differential) | mixer compression (dB) |
|---|---|---|---|---|
| landed design | 0.40 | 14.5 | 0.41 | 1.65 |
| flat LO swing, landed pre-amplifier | 0.59 | 14.6 | 0.41 | 0.96 |
| flat LO swing, pre-amplifier at 12.1 dB | 0.59 | 12.1 | 0.29 | 0.53 |

A higher gate bias code lowers it by about 0.1 dB (codes 4 to 10 gave 0.95 to 0.86 dB at the second point), at a cost in gain that the trim does not take. The pre-amplifier's gain sits at the noise figure's floor at slow_hot (12.04 dB against 12 dB, doc/notes/noise-stand-in-gain.md), and more LO swing breaks the stress rows, so the share stays in signoff/pending.
