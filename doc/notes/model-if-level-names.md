# Model fit: IF buffer levels read by the wrong name

## 1. Failure

The first conv run at slow_cold with the IF buffer deck shared with its block bench stopped after its block runs with "run printed no level 20m" (`signoff sim signoff/rakora.toml conv --corner slow_cold`, scratch run of 2026-12-21).

## 2. Cause

The shared deck sweeps its levels from a list set with `set levels = ( 20m ... )`, which ngspice turns into numbers, so the lines read "level 0.02 = ...". The fit looked the smallest level up by its old name.

## 3. Fix

The fit takes every "level" line, sorts them by input amplitude and refers each to the smallest (benches/blocks.tcl), and fails when fewer than three levels were printed.
