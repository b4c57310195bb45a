# IF buffer: 300 MHz estimate from a 1 kohm source too pessimistic

## 1. Failure

The block bench drives the buffer from 1 kohm a side with 85 fF of mixer capacitance. With the 300 um pair it gives -3.10 dB at 300 MHz against 100 MHz at tt on the schematic and -2.92 dB on the extracted layout (`signoff sim signoff/if_buffer.toml if_buffer_block --corner tt`), against the -2.5 dB budget for conv.gain300_rel_db.

## 2. Cause

With the LO running, the mixer's IF source resistance is far below 1 kohm. The whole-circuit bench moved only from -0.48 dB to -0.56 dB at tt when the IF node grew from 0.42 pF (250 um pair) to 0.50 pF (300 um pair), which fits a single pole behind about 0.26 kohm.

## 3. Fix

None in the design. The block bench keeps the 1 kohm figure (if_gain300_rel_db) as a bound, and the row is held by conv. The table below gives conv.gain300_rel_db with the 300 um pair, first with the mixer schematic that carried its wire-load estimates and the buffer schematic, then with the mixer schematic without them and the buffer's extracted netlist (`signoff sim CONFIG conv --corner C`).

| corner | schematic buffer (dB) | extracted buffer (dB) |
|---|---|---|
| tt | -0.56 | -0.56 |
| slow_cold | 1.14 | 3.19 |
| slow_hot | -0.48 | 0.64 |
| fast_hot | -0.36 | -0.33 |
