# IF buffer: strong degeneration lowered the 1 dB point at fast_hot

## 1. Failure

A 480 um pair with gm Rs near 2.75 gave -1.9 dB of gain, a 1 dB point of 0.19 to 0.25 V at fast_hot and 500 to 580 fF at the IF node (if_buffer_block, scratch runs).

## 2. Cause

A degenerated pair's sources follow its gates, so the device whose drain rises loses Vsd to both the input and the output swing, and it enters triode first where |Vtp| is lowest.

## 3. Fix

A 300 um pair with 160 ohm between the split tails (about 80 ohm a side) gives 0.274 V at fast_hot and 360 fF. Its gm Rs is 1.1 to 1.6, under the 3 that a later budget asks for the buffer's own second-order product.
