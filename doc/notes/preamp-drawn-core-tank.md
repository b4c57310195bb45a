# Pre-amplifier: gain short with the drawn mixer core

## 1. Failure

With the mixer core simulated from its extraction and the LO running, the pre-amplifier gave 12.2 dB from the RF port to the collectors at tt against 14 dB. Its collector tank sat at 26.5 GHz with the switches static and at 24.5 GHz with the LO running (preamp block bench loaded with the drawn core, `signoff sim` at tt, 0.4 nH coils and a 67 ohm de-Q).

## 2. Cause

The collector tank had been sized against a stand-in of 1.5 kohm in series with 0.5 pF, and 40 fF to VSS, a side. The 40 fF stood for the bottom plate of each RF coupling cap, which the schematic core estimated at 49 fF and the drawn core puts at about 4.3 fF. The core's load at the collector, measured through its input current at 24.2 GHz, is given in the following table (tt).

| switches          | parallel resistance (ohm) | parallel capacitance (fF) |
|-------------------|---------------------------|---------------------------|
| static at VG      | 233                       | 47                        |
| LO running        | 225                       | 62                        |

The running core thus adds back most of the capacitance that the bottom plate lost, and the running tank moved by only 0.5 GHz. Its real part, however, is about 225 ohm a side and not 1.5 kohm, so the stage fell 1.8 dB short of the gain set by the 67 ohm de-Q.

## 3. Fix

The de-Q rppd was raised from 67 ohm to 90 ohm, and the coils were cut to 0.42 nH, which centres the tank at 24.0 GHz with the LO running (25.8 GHz with the switches static). The gain is 13.95 dB at tt. Note that the tank Q is near 0.8, so re-centring alone moves the gain by less than 0.1 dB. The input match did not move, because the neutralisation caps hold S11 apart from the collector (at slow_hot the static S11 was -11.29 dB with either de-Q). The differential mu of the pre-amplifier's own two-port changed from 1.17 to 1.18 at tt.

The block bench now loads the pre-amplifier with the real mixer_core cell, so signoff supplies its extraction, and the LO comes from the two real LO buffers. The bias, the gate bias DAC and the IF buffer gates are stand-ins. The following table gives its figures (benches/preamp_block.sp, `signoff sim` at each corner, extracted core, schematic pre-amplifier and LO buffers). The gain, S11 and tank centre are taken with the LO on, and the peak Vce comes from the linear gain at -15 dBm.

| corner    | tank centre (GHz) | gain (dB) | S11 at 24.2 GHz (dB) | peak Vce (V) | mu, differential | mu, common mode |
|-----------|-------------------|-----------|----------------------|--------------|------------------|-----------------|
| tt        | 24.02             | 13.95     | -33.9                | 1.37         | 1.179            | 1.179           |
| slow_cold | 23.64             | 13.18     | -20.0                | 1.24         | 1.179            | 1.179           |
| slow_hot  | 23.37             | 11.30     | -16.0                | 1.19         | 1.179            | 1.179           |
| fast_hot  | 24.56             | 14.38     | -23.9                | 1.49         | 1.178            | 1.178           |

The sparam rows at code 7 are given in the following table (whole circuit with the LO on, sparam deck with its bias instance given the IDAC port, `signoff sim` at each corner, extracted mixer core and IF buffer, schematic pre-amplifier). The slow_hot S11 is set by the input match at 26 GHz and did not move with the collector.

| corner    | s11_db (dB) | worst tone (GHz) | mu_min | mu_cm_min |
|-----------|-------------|------------------|--------|-----------|
| tt        | -15.5       | 22               | 1.179  | 1.179     |
| slow_cold | -11.7       | 26               | 1.179  | 1.179     |
| slow_hot  | -10.4       | 26               | 1.179  | 1.179     |
| fast_hot  | -12.7       | 22               | 1.178  | 1.178     |
