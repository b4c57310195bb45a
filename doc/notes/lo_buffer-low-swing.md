# LO buffer: swing short of the budget

## 1 Failure

With a 1.4 nH coil, 150 fF input coupling caps, an 800 ohm de-Q and a 0.5 um tail mirror, the tt run gave 0.32 V a side at the drains and 0.30 V at the switch gates, against 0.45 V and 0.38 V.

## 2 Cause

Three losses added up:

- The tank was centred at 12.9 GHz. The load measured about 109 fF a side, not the 125 fF that 1.4 nH needs at 12 GHz, because the switch gates biased at 0.45 V show less capacitance than estimated.
- The pair gates took 0.17 V of the 0.22 V at the input pins. The pair gate is about 47 fF, so a 150 fF coupling cap loses a quarter of the drive and the pair does not steer fully.
- The mirror gave about 1.44 mA, because the reference diode sits near 0.5 V of Vds and the tail near 0.25 V.

## 3 Fix

The coil was raised to 1.62 nH, which centres the tank at 11.95 GHz with a 3.4 GHz band at tt. The coupling caps were raised to 14 um by 14 um (290 fF). The mirror devices were lengthened to 1 um. The de-Q resistor was raised to 950 ohm, which puts Rp near 480 ohm. The fast_hot stress was checked after the change, because the PTAT tail reaches 1.9 mA there.

The swing and stress after the fix are given in the following table.

| corner | drain (V) | switch gate (V) | pair Vds peak (V) | pair Vdg peak (V) |
|---|---|---|---|---|
| tt | 0.437 | 0.403 | 1.31 | 0.90 |
| slow_cold | 0.382 | 0.356 | 1.18 | 0.74 |
| fast_hot | 0.449 | 0.408 | 1.40 | 1.02 |
