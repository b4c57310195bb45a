# LO buffer: the pair does not limit at 12 GHz

## 1. Failure

The swing at the switch gates still follows the LO drive: 0.48, 0.59 and 0.65 V at -3, 0 and +3 dBm at tt (lo_buffer_block with the bias block, 2026-12-21), so the whole circuit's gain at code 6 moves by -1.08 and +0.14 dB over that range at tt and by -0.46 and +0.12 dB at code 8 at slow_cold (sweep bench, `--at alo=0.3166,0.6310`).

## 2. Cause

The pair's common source carries both gate capacitances, so at 12 GHz the pair works in class AB to C, and the fundamental of its drain current keeps rising with the drive toward I instead of settling at (2/pi) I. A pair with an ideal tail gave 0.81, 1.03 and 1.17 times (2/pi) I at 0.12, 0.24 and 0.48 V a side (scratch runs). A 2 pF tail capacitor and a shorter mirror changed nothing, and a wider pair at lower current reached +21 %.

## 3. Fix

None within the stress limit. The nominal swing is set near 0.6 V at the gates, where the mixer's gain depends least on it, and the +3 dBm case is held to the project's 1.5 V of peak Vds at fast_hot; cold at 1.32 V it is not (signoff/pending). The gain at -3 dBm at tt stays about 1.1 dB under the 0 dBm gain.
