# LO buffer: wider pair worsened the LO input match

## 1. Failure

The 64 um pair and the larger coupling caps took the LO input's return loss at 12 GHz from -16.6 to -11.7 dB at tt (lo_buffer_block, s11_db).

## 2. Cause

The pair's gate capacitance is 2.7 times larger, and the 430 fF coupling caps put 43 fF of bottom plate on each input.

## 3. Fix

Cross-coupled cap_cmim of 20 fF from each drain to the opposite gate cancel the pair's Cgd, so its Miller multiple no longer loads the input; s11_db is -11.3 to -12.2 dB over the corners. Turning the coupling cap's bottom plate to the gate gained 1.2 dB but cost gate swing, and was not kept. The specification sets no LO return loss.
