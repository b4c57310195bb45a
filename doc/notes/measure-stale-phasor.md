# Measurement scripts: stale result on a missing input

## 1. Failure

The test tone_missing_signal in tests/measure.test runs benches/tone_phasor after its input vector has been removed. The script still returned the amplitude of the previous call (0.30), so a bench whose probe is misspelled would print a plausible gain in place of no figure.

## 2. Cause

In ngspice a failed `let` leaves the old vector in place, as a failed `.meas` keeps its old value.

## 3. Fix

Both scripts (tone_phasor and port_gamma) now remove their result vectors with `unlet` before they compute. The same fault was found in preamp_mu by the test mu_missing_data, where the mode terms of the previous call survived, and that script now removes its intermediate vectors as well. A missing input then leaves the figure undefined, the bench prints "name = " with no number, and signoff reports the figure as missing.
