# LO buffer: tank detuned by the drain wiring load

## 1. Failure

The LO buffer was first tuned with 1.62 nH against the load that its block bench measured (about 109 fF a side). Its drains then had no wire-load estimate, which the LO nets must carry. A 10 fF cparasitic on each drain moves that tank to about 11.5 GHz.

## 2. Cause

The tank capacitance is small (near 120 fF a side), so 10 fF shifts the centre by about 4 %.

## 3. Fix

The drain wiring load was added (XC6, XC7) and the coils were reduced to 1.5 nH. The block bench then gives a tank centre of 11.89 GHz, a band of 3.2 GHz and 0.39 V at the switch gates at tt (benches/lo_buffer_block.sp). In the whole circuit conv prints lo_gate_v of 0.39 V at tt and 0.31 V at slow_cold (signoff run signoff/rakora.toml, schematic).
