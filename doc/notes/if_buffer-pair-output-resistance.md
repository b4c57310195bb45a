# IF buffer: gain short of the plan at 250 um

## 1. Failure

The buffer was first resized as in the architecture's section 6.2 (0.5 mA a side into 200 ohm rppd loads) with a 250 um pair at l = 0.13 um and an 80 um tail. It gave +2.46 dB at tt, +2.63 dB at slow_cold, +2.62 dB at slow_hot and +2.41 dB at fast_hot from the gates to the load, against the +3 dB aimed for, and the tail kept only 0.13 V over its Vdsat at slow_hot (`signoff sim signoff/rakora.toml if_buffer_block --corner C`, schematic). An earlier scratch sweep, with a bias stand-in that left out the rppd corner, gave 1.94 dB at fast_hot.

## 2. Cause

Two things were missing from the estimate. The short pair's output resistance is near 0.8 kohm at 0.5 mA, which leaves about 141 ohm at each drain in place of 167 ohm and costs about 1.5 dB. The gate also loads the IF node with 1.6 fF per um of width, not the intrinsic gate alone, because Cgd (0.38 fF/um) is multiplied by the stage gain. A longer channel raises the output resistance but adds more capacitance than it returns in gain. The scratch sweep below was run at tt from a 1 kohm source with the earlier bias stand-in, with the outputs loaded as in the bench and, for the last column, held by 1 uF.

| l (um) | w (um) | gain (dB) | IF node (fF) | IF node, no Miller (fF) |
|---|---|---|---|---|
| 0.13 | 200 | 1.92 | 316 | 222 |
| 0.13 | 250 | 2.47 | 400 | 274 |
| 0.13 | 300 | 2.89 | 484 | 325 |
| 0.13 | 400 | 3.49 | 653 | 425 |
| 0.16 | 300 | 2.48 | 547 | |
| 0.20 | 300 | 1.99 | 633 | |
| 0.25 | 300 | 1.46 | 745 | |

## 3. Fix

The pair was widened to 300 um at l = 0.13 um (60 fingers of 5 um a side), which keeps the IF node under 0.6 pF, and the tail was doubled to 160 um so that its saturation margin at slow_hot rose to 0.23 V. The results on the extracted layout are given in the table below (`signoff sim signoff/if_buffer.toml if_buffer_block --corner C`).

| corner | gain (dB) | IF node (fF) | output level (V) | pair margin (V) | tail margin (V) | output at 1 dB compression (V peak, differential) |
|---|---|---|---|---|---|---|
| tt | 2.94 | 465 | 0.100 | 0.30 | 0.41 | 0.127 |
| slow_cold | 3.12 | 462 | 0.075 | 0.42 | 0.29 | 0.093 |
| slow_hot | 3.12 | 455 | 0.122 | 0.26 | 0.23 | 0.151 |
| fast_hot | 2.87 | 471 | 0.128 | 0.16 | 0.53 | 0.165 |

With the bias current 10 % low (`--at ibias_scale=0.9`) the gain is 2.54 dB at slow_cold and slow_hot. With it 10 % high at fast_hot the output level is 0.140 V, still under 0.15 V.
