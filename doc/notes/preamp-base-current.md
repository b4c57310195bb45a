# Pre-amplifier base current error

## 1. Failure

At slow_hot the mirror ratio fell to 7.35 against 8.0 at tt, and the pair ran 13% below its PTAT target.

## 2. Cause

The wcs HBT corner at 105 C cuts beta to about 240, so each base draws 17 uA through its 500 ohm feed resistor. The resulting 8 mV drop is large against the 50 mV or so of effective emitter degeneration. The diode-connected reference had no matching drop.

## 3. Fix

The reference base is fed through its own rppd of 4 kohm (XRB0), eight times a feed resistor. Its base current is an eighth of a pair base current, so both bases see the same drop and the error tracks beta. The ratio now stays between 7.94 and 8.30 over the four corners, and IPRE rises by less than 2 mV at slow_cold.
