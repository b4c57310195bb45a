# LO buffer: tank detuned by the drawn mixer core

## 1. Failure

Once the mixer core was simulated from its extraction, conv at tt gave 5.98 dB at the stored code 10, with 0.26 V of LO at the switch gates against 0.39 V on the schematic core. The block bench, loaded with the drawn core and both buffers running, put the tank centre at 14.1 GHz and the switch gates at 0.256 V at tt.

## 2. Cause

The 1.5 nH coils had been sized against the schematic core, which carried a 49 fF cparasitic (10 % of the 0.49 pF coupling cap) under each LO coupling cap. The drawn core's LO input is about 52 fF a phase at 12 GHz against about 87 fF for the schematic, so the tank capacitance fell from about 120 fF to about 85 fF a side.

## 3. Fix

The coils were raised to 2.07 nH, which puts the small-signal tank centre at 12.03 GHz at tt. A larger coil has a higher parallel loss resistance, so the de-Q rppd was cut from 950 ohm to 890 ohm, which holds Rp near 475 ohm. The loaded Q falls to about 3 and the band widens to about 4.2 GHz.

The block bench now loads the buffers with the real mixer_core cell, so signoff supplies its extraction. Its collector, gate bias and IF stand-ins, and the PTAT stand-in for the bias block, are listed in the bench. The following table gives its figures (benches/lo_buffer_block.sp, `signoff sim` at each corner, extracted core, schematic buffers).

| corner    | tank centre (GHz) | drain (V) | switch gate (V) | pair Vds peak (V) | pair Vdg peak (V) | tail minimum (V) |
|-----------|-------------------|-----------|-----------------|-------------------|-------------------|------------------|
| tt        | 12.03             | 0.446     | 0.398           | 1.32              | 0.91              | 0.265            |
| slow_cold | 11.89             | 0.405     | 0.365           | 1.21              | 0.77              | 0.210            |
| slow_hot  | 11.92             | 0.514     | 0.463           | 1.29              | 0.82              | 0.261            |
| fast_hot  | 12.16             | 0.450     | 0.396           | 1.40              | 1.02              | 0.322            |

Stepping the LO to 11 and 13 GHz in the same bench puts the peak of the drain swing near 12.1 GHz at tt, 12.0 GHz at slow_cold and 12.2 GHz at fast_hot, so the tank also sits at the LO in large signal.

The whole circuit gives less swing than the block bench at slow_cold (0.318 V against 0.365 V). The bench's tail stand-in is PTAT alone, while the real reference current is n UT ln(K) / R with rppd at wcs there. An 840 ohm de-Q gave 0.387 V at tt but only 0.308 V at slow_cold in the whole circuit, so the de-Q was raised to 890 ohm, which still keeps the pair under 1.5 V at fast_hot. The whole-circuit figures are given in the following table (conv, `signoff sim` at code 7, extracted mixer core and IF buffer, schematic buffers).

| corner    | gain (dB) | lo_gate_v (V) | lo_vds_peak_v (V) | vg_v (V) |
|-----------|-----------|---------------|-------------------|----------|
| tt        | 10.59     | 0.399         | 1.33              | 0.523    |
| slow_cold | 7.72      | 0.318         | 1.17              | 0.572    |
| slow_hot  | 7.21      | 0.420         | 1.24              | 0.542    |
| fast_hot  | 10.65     | 0.427         | 1.41              | 0.472    |
