# LO buffer bench: a swept parameter not seen inside a spaced expression

## 1. Failure

`signoff sim signoff/rakora.toml lo_buffer_block --at lo_dbm=3` refused to run, saying that the deck never uses lo_dbm, while the deck set the LO amplitude as `{0.447*pow(10, lo_dbm/20)}` (scratch run of 2026-12-21).

## 2. Cause

signoff's scan of a deck's parameter expressions stopped at the first space after the equals sign, so it never read the parameter after the comma.

## 3. Fix

The expression is written without spaces, `{0.447*pow(10,lo_dbm/20)}`, and the sweep and the rows lo_stress_vds and lo_stress_vdg run at lo_dbm=3. No check was left out.
