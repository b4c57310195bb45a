.. ---------------------------------------------------------------------------
.. crossings.rst    Block bench figures at the corner crossings
.. ---------------------------------------------------------------------------

=======================
Rakora corner crossings
=======================

1. Cases
========

The four sign-off corners pair slow transistors with slow passives and a
slow HBT, and fast with fast. Each block's shortest bench was also run at
the crossings that the specification's ranges allow, which no sign-off
corner names. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 10 10 44

   * - case
     - transistors
     - supply
     - temperature
     - passives and HBT
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs (the sign-off corner, for reference)
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs
   * - fast_hot at 1.08 V
     - ff
     - 1.08 V
     - 105 C
     - bcs

Every figure below comes from one run of `make crossings` on 2026-12-21,
which runs `signoff sim` on benches/crossings.toml (the block benches of
signoff/rakora.toml with the two crossing corners added) and on
benches/crossings_mixer_core.toml (the mixer core's own bench). The mixer
core and the IF buffer are simulated from their extracted layouts, and the
other blocks from their schematics. The mixer core has no supply pin, so it
has no low-supply case. The run was recorded with commit af04a3e. The
benches have changed since, the LO drive's 0.5 ns rise and the IF buffer
bench's shorter compression levels (20 ns at 20 ps) among them (commit
e0de099), and the crossings have not been run again.

No block stopped working at a crossing, and no row or budget of a block was
missed, so no row was added. The two figures closest to their limits are
the pre-amplifier's S11 with the LO off at slow_cold_bcs (-10.4 dB) and the
LO at the switch gates in the LO buffer bench at slow_cold_bcs (0.300 V).
The latter bench feeds the buffer tail from a PTAT stand-in, which does not
rise as the bcs rppd of the real bias reference lowers its resistance, so
it reads low there.

2. Pre-amplifier
================

The pre-amplifier bench (benches/preamp_block.sp) loads the block with the
drawn mixer core driven by the two LO buffers. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - collector current a side (mA)
     - 2.66
     - 2.73
     - 4.19
     - 4.37
   * - mirror ratio
     - 7.95
     - 8.04
     - 8.10
     - 8.05
   * - gain at 24.1 GHz, LO on (dB)
     - 13.2
     - 15.6
     - 11.6
     - 14.2
   * - tank centre, LO on (GHz)
     - 23.6
     - 24.7
     - 23.6
     - 24.5
   * - worst S11 22 to 26 GHz, LO off (dB)
     - -13.1
     - -10.4
     - -11.7
     - -12.9
   * - least mu, differential
     - 1.179
     - 1.178
     - 1.179
     - 1.178
   * - least mu, common mode
     - 1.179
     - 1.178
     - 1.179
     - 1.178
   * - peak Vce at -15 dBm (V)
     - 1.24
     - 1.30
     - 1.43
     - 1.25

3. LO buffer
============

The LO buffer bench (benches/lo_buffer_block.sp) runs both buffers into the
drawn mixer core. The budget asks for at least 0.3 V at the switch gates,
at least 0.15 V on the tail and at most 1.5 V of pair stress.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - tank centre (GHz)
     - 11.89
     - 12.19
     - 11.85
     - 12.13
   * - drain swing (V)
     - 0.405
     - 0.340
     - 0.539
     - 0.433
   * - switch gate swing (V)
     - 0.365
     - 0.300
     - 0.485
     - 0.382
   * - pair peak Vds (V)
     - 1.21
     - 1.19
     - 1.43
     - 1.20
   * - pair peak Vdg (V)
     - 0.77
     - 0.72
     - 1.07
     - 0.81
   * - least tail voltage (V)
     - 0.210
     - 0.183
     - 0.372
     - 0.279

4. Mixer core
=============

The mixer core bench (benches/mixer_core_block.sp) holds the row
mixer_core_gain of the core's own configuration, at least -9 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
   * - conversion gain, collectors to IF (dB)
     - -7.76
     - -8.14
     - -7.13
   * - 300 MHz gain less 100 MHz gain (dB)
     - -0.04
     - -0.05
     - -0.04
   * - LO at the switch gates (V)
     - 0.294
     - 0.290
     - 0.472

5. IF buffer
============

The IF buffer bench (benches/if_buffer_block.sp) holds the row
if_buffer_gain of the buffer's own configuration, at least 2 dB, and the
output level must stay under 0.15 V.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - gain into the load (dB)
     - 3.12
     - 2.99
     - 2.94
     - 2.74
   * - output level (V)
     - 0.075
     - 0.076
     - 0.126
     - 0.126
   * - pair saturation margin (V)
     - 0.42
     - 0.42
     - 0.15
     - 0.14
   * - tail saturation margin (V)
     - 0.29
     - 0.26
     - 0.57
     - 0.32
   * - IF node (fF)
     - 462
     - 461
     - 471
     - 469
   * - output at 1 dB compression (V peak)
     - 0.093
     - 0.099
     - 0.155
     - 0.161

6. Gate bias DAC
================

The DAC bench (benches/dac_block.sp) feeds the DAC from the real bias
reference. The budget asks for a step of 15 to 30 mV and a top tap at least
0.2 V below VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - string current (uA)
     - 19.7
     - 24.5
     - 36.1
     - 41.7
   * - replica, code 0 (V)
     - 0.466
     - 0.472
     - 0.257
     - 0.264
   * - step (mV)
     - 15.3
     - 16.0
     - 28.5
     - 27.4
   * - VG at code 7 (V)
     - 0.573
     - 0.584
     - 0.457
     - 0.455
   * - top tap below VDD (V)
     - 0.384
     - 0.368
     - 0.635
     - 0.406
   * - largest VG source resistance (kohm)
     - 53
     - 53
     - 14
     - 12

7. Bias reference
=================

The bias bench (benches/bias_block.sp) loads each output with the diode of
the stage that it biases. The start-up rows ask for an error of at most
5 % and a current within 15 % of n UT ln(K) / R.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - core current (uA)
     - 6.06
     - 7.71
     - 10.23
     - 12.63
   * - start-up error (%)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - current against n UT ln(K) / R (%)
     - -6.5
     - -2.6
     - -0.3
     - 0.8
   * - IPRE (uA)
     - 274
     - 344
     - 524
     - 599
   * - IDAC (uA)
     - 19.7
     - 24.5
     - 36.1
     - 41.7
   * - IPRE at VDD - 0.16 V against 0.6 V (%)
     - -6.1
     - -6.3
     - -6.4
     - -5.3
