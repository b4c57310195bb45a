# Pre-amplifier: mirror current too high at Nx = 10

## 1. Failure

With the pair at Nx = 10 and the landed 59 ohm reference ballast, the pair ran 4.8 mA a side instead of 3.5 mA (preamp_block, scratch run at tt).

## 2. Cause

The ballast ratio had been set for Nx = 6 against a reference of Nx = 1, so the wider pair's lower emitter resistance raised the ratio.

## 3. Fix

The reference ballast is 17 ohm, and the pair runs 3.52 mA a side with a mirror ratio of 8.12 to 8.32 over the corners. At these densities the two devices self-heat alike.
