# Pre-amplifier: full neutralisation raised the noise figure

## 1. Failure

With Nx = 10 and neutralisation caps sized for the least Sdd12 (about 17 fF), the input's real part fell to 32 to 41 ohm and the pre-amplifier's own noise figure rose by about 0.6 dB (preamp_block and noise, scratch runs of 2026-12-21).

## 2. Cause

Full neutralisation removes the share of the collector's resistive load that Cmu carries back to the base, which had set part of the input's real part without a resistor's noise.

## 3. Fix

The caps are 8.9 fF, about half of Cmu. The gain and S11 then depend on the collector's capacitance (about -0.4 dB of gain and 0.8 dB of S11 per 10 fF), and the collector tank sits near 21.7 GHz, where recentring it at 24 GHz cost about 1 dB of S11 at slow_hot.
