# IF buffer: loss in place of gain

## 1. Failure

The first IF buffer pair (sg13_lv_pmos, w = 24 um, l = 0.2 um, 0.25 mA a side) gave -5.5 dB from its gates to the 2 kohm differential load at 100 MHz and tt, against +3 dB in the gain budget (benches/if_buffer_block.sp). With the mixer at -7.7 dB, the whole chain at tt was near 0 dB.

## 2. Cause

The pair ran in strong inversion, with the sources at 0.70 V and the gates at 0 V, so gm was about 1.9 mS at 0.25 mA. The output level is held at 0.1 V (I R), which fixes the load at 400 ohm, and the external 1 kohm a side leaves 286 ohm. The gain is then gm times 286 ohm, and only a high gm/Id raises it.

## 3. Fix

The pair was widened to w = 96 um at l = 0.13 um, which moves it towards weak inversion (sources at 0.56 V). The buffer now gives +0.6 dB at tt, +1.0 dB at slow_cold and +0.2 dB at fast_hot, with the output level at 0.098, 0.081 and 0.115 V. The larger gate adds about 100 fF to each IF node, which still leaves the mixer output pole above 1 GHz (conv.gain300_rel_db is -0.41 dB at tt).
