# Noise estimate: source gain to the collectors from a stale stand-in load

## 1. Failure

The DSB noise estimate of the redesigned macro read 7.82, 7.03, 10.55 and 9.46 dB at tt, slow_cold, slow_hot and fast_hot (noise bench, clean-clone run of commit 0057e71), about 1.2 to 1.5 dB low.

## 2. Cause

The estimate refers the mixer's and IF buffer's noise to the input through the source's gain to the collectors, and took that gain from the pre-amplifier's .noise run with a stand-in load of 1.5 kohm a side behind the coupling cap. The running mixer core loads the collectors with about 225 ohm and 62 fF a side (the pre-amplifier's bench at tt), so the stand-in gave 6.7 dB from the source to the collectors where the running circuit gives 5.0 dB at tt. The estimates of the landed design in doc/notes/stretch-measurements-landed.md used the same stand-in and read low as well.

## 3. Fix

The source's gain to the collectors comes from the same whole-circuit transient that gives the mixer's gain, so the term depends on the running circuit's gain from the source to the IF output alone, and the stand-in load is the measured 225 ohm and 62 fF, which moves the pre-amplifier's own noise figure by under 0.01 dB. The estimate becomes 9.04, 8.32, 12.04 and 10.64 dB (`signoff sim signoff/rakora.toml noise`, 2026-12-21), so the stretch row misses at slow_hot by 0.04 dB and stands in signoff/pending.
