# Whole-circuit runs: longer than their measurement needs

## 1. Failure

On the 8-core machine of the CI run that the README records, one whole-circuit run of the sweep bench at tt and code 7 took 509 CPU seconds, and one idle run 209 s. conv makes 13 such runs over the four corners and idle 21 at tt, so together they took about 180 CPU minutes, near all of CI's 200 (`signoff sim signoff/rakora.toml sweep --corner tt` and `idle --corner tt --samples 0`, schematic view, scratch runs).

## 2. Cause

The whole-circuit run lasted 15 ns so that a coherent 10 ns window, one period of the 100 MHz IF, followed 5 ns of settling, and idle lasted 12 ns for a 5 ns window. The settling was set by the LO drive, whose quadrature phases started at the peak of a cosine and stepped the LO buffers' input coupling, which their gate feed restores over about 5 ns.

## 3. Fix

Each LO phase now rises over 0.5 ns (lo_drive in benches/harness.sp). With it, a 12 ns idle run at tt gave an offset of 0.1717 mV over 3 to 5 ns and 0.1700 mV over 10 to 12 ns, a 2LO power within 0.02 dB and a supply power within 0.003 mW. idle now lasts 4.5 ns and reads its last 2 ns, which gives 0.1720 mV at tt (81 CPU seconds).

The whole-circuit run now lasts 7 ns, and its gain comes from a least-squares fit of dc and the two IF tones over 1 to 7 ns, as the model's front runs do (benches/whole_fit.tcl, blocks::whole_figures). At tt and code 7 it gives 10.596 dB against 10.585 dB from the 15 ns run, and the 300 MHz figure -0.568 dB against -0.565 dB (237 CPU seconds). The scratch runs behind the choice were these, all at tt and code 7.

| run | gain (dB) |
|---|---|
| 15 ns at 0.5 ps, LO starting at full amplitude, coherent 10 ns window | 10.585 |
| 8 ns at 0.5 ps, rising LO, fitted windows of 5.5 to 6.5 ns | 10.576 to 10.596 |
| 7 ns at 0.5 ps, rising LO, fitted 1 to 7 ns (the bench) | 10.596 |
| the same run, fitted windows of 5 ns | 10.495 to 10.598 |
| 8 ns at 1 ps, rising LO, fitted 2 to 8 ns | 10.413 |
| 15 ns at 1 ps, LO starting at full amplitude, fitted 5 to 15 ns | 10.420 |

A 1 ps step lowers the gain by 0.17 dB, so the runs keep 0.5 ps, and windows under 5.5 ns were rejected. Under the same drive the model's lo run was shortened from 6 to 4 ns, where its phasors lie within 0.1 % of those at 6 ns, and sparam's two transients from 7 to 6.5 ns, which moved its worst S11 at slow_hot from -10.3943 to -10.3945 dB. The model's front runs keep their 1.5 to 7 ns window, because at code 0 a window of 1 to 6.5 ns moved the gain by 0.15 dB.
