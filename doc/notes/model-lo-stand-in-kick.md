# Model block runs: LO stand-in started at full amplitude

## 1. Failure

The first front run at tt, code 7, with the LO buffers replaced by sources built from the LO run's phasors, gave 6.72 dB from the RF port to the mixer output against 7.66 dB with the real LO buffers in the same run (13 ns, 0.5 ps step, scratch runs of 2026-12-21). The LO phasors at the switch gates agreed within 0.5 %.

## 2. Cause

A sine that starts at full amplitude and a non-zero phase steps the LO coupling caps at t = 0. The step kicked the switch gates off their bias, and the gate feed (near 10 kohm into the coupling cap) returned them over several ns. The gates carried 58 mV in the 100 MHz bin of the window against 0.25 mV with the real buffers.

## 3. Fix

The stand-in rises over 0.5 ns (benches/model/front.sp). The same run then gave 7.71 dB against 7.66 dB with the real buffers, and the least-squares window from 1.5 to 7 ns gave the same figure as a coherent 10 ns window within 0.01 dB.
