# Stored code pick: swept codes written as decimals

## 1. Failure

The first `make trim` through `signoff sim` ran all 16 codes at tt, and then the pick stopped with "unparsed place 'tt code=0.0'" and stored nothing (build/trim/spec/values.csv, 2026-12-20).

## 2. Cause

signoff writes each swept parameter in the place column of values.csv as a decimal (tt code=7.0), and the pick accepted whole numbers only.

## 3. Fix

The pick accepts a whole number with a zero fraction and still refuses any other place, so a code such as 3.5 fails (test values_rejects_fraction). The tests' sweep case now carries the decimal form that signoff writes. The same sweep, read again, stored code 7.

## 4. Later

The stored code now comes from the trim routine on the model (trim/routine.py), which reads codes from the model itself, so this pick and its values.csv reading were removed.
