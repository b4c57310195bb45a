# Gate bias DAC: best code two codes higher at slow_cold

## 1. Failure

The first cut of the replica string had 96 replica fingers and 790 ohm units. Its step was 32.3 mV at fast_hot, over the 30 mV budget, and the code nearest the best gate bias sat 2.0 codes higher at slow_cold than at tt, at the edge of the two codes allowed. The best gate bias of each corner was found with VG forced through 5 kohm in a scratch copy of the conv deck (schematic, mixer core with its wire-load estimates). The code of that VG follows from the replica voltage and step of the DAC fed by the real bias block, as in benches/dac_block.sp. Both are listed in the table below.

| corner    | best VG (V) | replica (V) | step (mV) | code of the best VG |
|-----------|-------------|-------------|-----------|---------------------|
| tt        | 0.516       | 0.344       | 24.2      | 7.1                 |
| slow_cold | 0.600       | 0.447       | 16.9      | 9.1                 |
| slow_hot  | 0.534       | 0.341       | 27.2      | 7.1                 |
| fast_hot  | 0.424       | 0.235       | 32.3      | 5.8                 |

## 2. Cause

The step is IDAC times an rppd unit, which the corners move as a ratio of rppd values and the slope factor n of the bias core. The core's n_eff runs from 1.64 at slow_cold to 1.81 at fast_hot, and the IDAC mirror loses 4 % at the low supply, so the step ratio between fast_hot and slow_cold is 1.92 against 1.62 for UT alone. The window of 15 to 30 mV allows a ratio of 2.0.

The best VG follows the switch's own gate voltage at 15 uA/um (one 2 um finger carrying 30 uA) less a constant 50 to 55 mV at all four corners. The replica's distance below that, plus the PTAT steps, falls with temperature more slowly than the best VG does. A scratch sweep of the replica from 32 to 192 fingers kept slow_cold 2.0 to 2.3 codes above tt and fast_hot 1.3 to 1.5 codes below it, so the two best codes can only be held two codes apart by placing the tt optimum just below a whole code.

## 3. Fix

The units were shortened to 2.52 um (715 ohm), which gives 15.3 to 29.4 mV from slow_cold to fast_hot. With 56 replica fingers the drawn-core circuit put the tt optimum at code 7.29 and that of slow_cold at 9.5, where codes 9 and 10 gave the same gain within 0.001 dB. The replica now has 46 fingers, which raises it by 7 mV at tt. The optimum of each corner, from a parabola through the best code and its neighbours, is given in the table below (signoff sim signoff/rakora.toml conv --corner C --at code=..., drawn mixer core and IF buffer, the rest schematic).

| corner    | optimum (code) | best code | step (mV) |
|-----------|----------------|-----------|-----------|
| tt        | 6.90           | 7         | 22.0      |
| slow_cold | 9.16           | 9         | 15.3      |
| slow_hot  | 7.11           | 7         | 24.7      |
| fast_hot  | 5.62           | 6         | 29.4      |

Slow_cold moves to code 10, three codes from tt, if its optimum rises 0.34 code (5 mV of VG) against that of tt. A larger margin needs a step that grows less with temperature than the bias core's current.
