# Pre-amplifier: ballast resistors shorter than the kit's minimum

## 1. Failure

The landed emitter ballasts (0.3 um long) and a first 0.25 um reference ballast break the kit's 0.5 um minimum rppd length (rule Rppd.e). The schematic simulates them, and only drawing the block would have shown it.

## 2. Fix

Both ballasts are 0.5 um long, with the width chosen for the value.
