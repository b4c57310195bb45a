# Stretch rows: measurements of the landed design before the redesign

## 1. Runs

Every figure below comes from `signoff sim` runs of 2026-12-21 on the design of commit 5421660 (mixer core and IF buffer extracted, the other blocks schematic), with the benches of this change in place. The codes are the trimmed codes of that commit's sign-off run: 7, 9, 7 and 6 at tt, slow_cold, slow_hot and fast_hot.

| record | command |
|---|---|
| mixer output resistance and noise | `signoff sim signoff/rakora.toml noise --corner C` |
| stage compression | `make compression` (benches/whole.sp, single tones of -40, -20 and -15 dBm) |
| LO drive | `make lo_drive` (alo of 0.3166, 0.4472 and 0.6310 V, that is -3, 0 and +3 dBm) |

## 2. Mixer output resistance

The noise bench injects 2 uA at 400 MHz into the IF nodes of the running whole circuit and takes the real part of their admittance. The resistance is 209.5, 253.6, 219.9 and 190.5 ohm a side at tt, slow_cold, slow_hot and fast_hot, a fifth of the 1 kohm that the estimate assumed. It agrees with the 300 MHz figure of the sign-off run, because about 470 fF at the IF node with 210 ohm puts the mixer's pole near 1.6 GHz. The estimate now takes the simulated resistance for the mixer's noise and still takes the IF buffer's own .noise from it. The DSB noise figure becomes 6.63, 7.56, 9.24 and 7.20 dB, against 8.99, 9.80, 11.77 and 9.86 dB with 1 kohm. Both sets still took the source's gain to the collectors from a stand-in load that was later found stale, and read low by about 1.5 dB (doc/notes/noise-stand-in-gain.md).

## 3. Stage gain and compression

The gain of each stage at the trimmed code is listed below in dB, for the small tone and at -15 dBm, with the compression of each stage against the small tone at the same corner and code.

| corner | preamp small | mixer small | buffer small | total small | total -15 dBm | preamp comp. | mixer comp. | buffer comp. |
|---|---|---|---|---|---|---|---|---|
| tt        | 14.54 | -6.84 | 3.09 | 10.78 | 6.66 | 0.27 | 1.65 | 2.43 |
| slow_cold | 13.15 | -7.45 | 2.59 |  8.24 | 3.12 | 0.59 | 1.65 | 3.42 |
| slow_hot  | 11.77 | -7.23 | 2.81 |  7.34 | 4.82 | 0.22 | 1.09 | 1.17 |
| fast_hot  | 15.09 | -7.51 | 3.39 | 10.97 | 7.92 | 0.11 | 1.65 | 1.37 |

At -20 dBm the totals compress by 1.63, 2.13, 0.91 and 1.15 dB. The IF buffer compresses most at the cold corner, where its PTAT output level is lowest, and the mixer loses 1.1 to 1.7 dB at 0.34 to 0.44 V peak differential on the collectors. Both exceed the budget of 0.2 and 0.3 dB at -15 dBm by far, so the redesign must move the IF buffer's range and the mixer's overdrive, not the pre-amplifier alone.

## 4. LO drive

The gain against the LO drive at the trimmed code is listed below.

| corner | -3 dBm | 0 dBm | +3 dBm | gate swing (V) |
|---|---|---|---|---|
| tt        | 9.18 | 10.60 | 11.27 | 0.31, 0.40, 0.47 |
| slow_cold | 7.02 |  7.99 |  8.49 | 0.27, 0.32, 0.36 |

At +3 dBm at fast_hot the LO pair's peak Vds is 1.523 V and its peak Vdg 1.206 V, with 0.546 V at the switch gates, so the pair exceeds the project's 1.5 V limit (the kit model's limit is 1.6 V). The gain follows the LO drive because the LO pair does not limit and the swing at the gates is short of the switches' need.
