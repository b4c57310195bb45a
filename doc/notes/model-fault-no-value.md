# Model bench: planted code-order fault not caught

## 1. Failure

In the first `make check` with the model bench (2026-12-21), the faults check reported dac_code_order as not caught: "no item of spec:trim_code went from pass to fail (2 of 4 runs gave no value)". At tt and slow_hot the trim routine kept code 14 and stopped on its range check.

## 2. Cause

The bench printed code = 14 and then exited non-zero because the routine had failed. signoff takes a run that exits non-zero as one that gave no value, so the row trim_code was in error rather than failed, and a fault is caught only by a row that goes from pass to fail.

## 3. Fix

When the routine stops on its range check alone, the bench prints the 16 gains and the code that the routine found and exits with status 0, and the row trim_code then fails on the code. Every other failure of the routine, and every failed simulation, still ends the bench with a non-zero status.
