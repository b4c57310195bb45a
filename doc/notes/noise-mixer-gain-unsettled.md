# Noise estimate: mixer gain read before the LO settled

## 1. Failure

The noise bench gave a DSB estimate of 12.12 dB at slow_hot, over the stretch limit of 12 dB, with the mixer's gain from the collectors to the IF output at -4.99 dB (`signoff sim signoff/rakora.toml noise --corner slow_hot` on the committed benches, scratch run of 2026-12-21).

## 2. Cause

The bench reads the mixer's gain from a 6 ns transient of the whole circuit over its last 5 ns. The LO drive's quadrature phases started at the peak of a cosine, which steps the LO buffers' input coupling, and their gate feed restores it over about 5 ns (doc/notes/model-lo-run-window.md). The Q switches were therefore still short of their drive through most of the window, and the gain read low.

## 3. Fix

The LO drive rises over 0.5 ns (lo_drive in benches/harness.sp, doc/notes/whole-run-window.md). The same bench at slow_hot then gives a mixer gain of -4.58 dB and an estimate of 11.77 dB, and an 11 ns transient with the same window length gives -4.58 dB and 11.78 dB, so the 6 ns run is settled. The pre-amplifier's own noise figure (4.09 dB) is unchanged. The stretch row is met at every corner in the sign-off run that the README records.
