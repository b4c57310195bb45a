# Block runs: figure lines broken in a shared pipe

## 1. Failure

In `bash .ci/run` on a clean clone of commit 4188b7d (2026-12-21), the faults check ran the model bench with the code-order fault, and at slow_hot the bench stopped with "vg_2 is not a finite number: 0Note:". The row trim_code was then in error at slow_hot, which hid its failure at tt, and the fault was reported as not caught.

## 2. Cause

blocks.tcl read each ngspice run through one pipe that carried both stdout and stderr. stdout is block-buffered in a pipe and stderr is not, so a note that ngspice wrote to stderr during the DC run's operating points landed in the middle of a figure line of stdout. The hot corner's models print many more warnings, which made the break likely there.

## 3. Fix

Each block run now writes stderr to run.err in its own folder and the figures are read from stdout alone, in its own order. Both files are still searched for ngspice errors. The same DC run, repeated from the failed folder, gave all 16 gate bias voltages.
