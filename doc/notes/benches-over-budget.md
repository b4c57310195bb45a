# Sign-off benches over their time budget

## 1. Failure

Timed one at a time at tt with `signoff sim signoff/rakora.toml BENCH --corner tt --samples 0`, idle took 107 s against its 90 s budget and sparam took 205 s against 120 s.

## 2. Cause

idle ran 16 ns at 1 ps to average the offset over 10 ns. sparam ran two 12 ns transients with 10 ns windows, because its tones sat on a 100 MHz grid (24.1 GHz).

## 3. Fix

idle now runs 12 ns and reads the last 5 ns, which hold whole periods of the LO and of 2LO. sparam runs two 7 ns transients with 5 ns windows, with its tones on a 200 MHz grid (22.0, 23.0, 24.2, 24.6, 25.0 and 26.0 GHz). The worst S11 at tt was unchanged (-15.435 dB against -15.435 dB), and the times became 88 s and 118 s.
