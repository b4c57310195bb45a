# Model: a point recorded at the floor was not flagged

## 1. Failure

A reading of the new model after the clean-clone runs of 2026-12-21 found that a code at a point recorded at the front floor would carry the floor's gain with its flag clear. No corner has such a point, so no figure moved.

## 2. Cause

The fit records a point whose gain fell under 0.01 at exactly 0.01, and the model flagged a code only when its law lay strictly under the floor.

## 3. Fix

The model flags a code whose law lies at or under the floor (model/rakora.sv). The case model_output_law.par now holds its floored point at exactly the floor, and its floor test failed with the old comparison and passes with the new.
