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
four crossings that the specification's ranges allow, which no sign-off
corner names. The cases are listed below. They leave out cold at 1.32 V,
where the LO pair exceeds the 1.5 V rows at 0 dBm of LO, and the kit
model's 1.6 V at +3 dBm, or at 0 dBm with slow transistors and bcs passives;
that case stands in signoff/pending.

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
benches/crossings_mixer_core.toml (the mixer core's own bench), in a working
tree holding the circuit and benches of commit 2a8747c. The mixer core and
the IF buffer are simulated from their extracted layouts, and the other
blocks from their schematics. The mixer core has no supply pin, so it has no
low-supply case. The LO buffer's bench runs at +3 dBm of LO, the level of
its stress rows. The pre-amplifier's figures in section 2 come from a later
run of its bench alone at the same four cases (`signoff sim
benches/crossings.toml preamp_block`, as `make crossings` runs it, on
2026-12-21 at commit 08338a2), after its collector de-Q was raised from 100
to 120 ohm; no other block changed.

Of the four cases, one misses a row. At slow_cold_bcs the LO pair's peak Vds
at +3 dBm of LO reaches 1.557 V against the 1.5 V that the rows
lo_stress_vds and lo_stress_vdg hold at fast_hot. There the rsil core gives
the LO buffers 38 % more current than at slow_cold, because its resistor is
at bcs, while the slow transistors and the 1.08 V supply put the tail
lowest. A tail divider of 1.3 kohm in place of 1.7 kohm gave 1.542 V
(scratch run), so the case stands in signoff/pending. In these four cases no
other block stopped working or missed a row or budget. The IF buffer's 1 dB
point is closest to its limit at fast_hot at 1.08 V (0.252 V against
0.25 V).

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
     - 2.72
     - 2.72
     - 4.34
     - 4.42
   * - mirror ratio
     - 8.12
     - 8.00
     - 8.36
     - 8.13
   * - gain at 24.1 GHz, LO on (dB)
     - 12.1
     - 12.4
     - 11.6
     - 12.0
   * - compression at -15 dBm (dB)
     - 0.04
     - 0.01
     - 0.01
     - -0.01
   * - S11 at 24 GHz, LO on (dB)
     - -16.9
     - -20.3
     - -16.6
     - -23.3
   * - worst S11 22 to 26 GHz, LO off (dB)
     - -12.5
     - -12.3
     - -12.5
     - -13.0
   * - least mu, differential
     - 1.218
     - 1.216
     - 1.218
     - 1.216
   * - least mu, common mode
     - 1.217
     - 1.216
     - 1.217
     - 1.216
   * - peak Vce at -15 dBm (V)
     - 1.21
     - 1.23
     - 1.43
     - 1.21

3. LO buffer
============

The LO buffer bench (benches/lo_buffer_block.sp) drives both buffers into
the drawn mixer core from the bias block, at +3 dBm of LO.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - tank centre (GHz)
     - 11.83
     - 12.16
     - 11.83
     - 12.15
   * - tank band (GHz)
     - 2.23
     - 2.71
     - 2.61
     - 3.06
   * - swing at the switch gates (V)
     - 0.605
     - 0.685
     - 0.605
     - 0.587
   * - peak Vds of the pair (V)
     - 1.353
     - 1.557
     - 1.354
     - 1.348
   * - peak Vdg of the pair (V)
     - 0.998
     - 1.088
     - 1.070
     - 1.008
   * - least tail Vds (V)
     - 0.362
     - 0.303
     - 0.635
     - 0.409
   * - buffer current (mA)
     - 1.54
     - 2.07
     - 1.98
     - 2.30

4. IF buffer
============

The IF buffer bench (benches/if_buffer_block.sp) drives the extracted
buffer from 1 kohm a side into the IF load.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - gain into the load (dB)
     - 0.77
     - 0.77
     - -0.67
     - -0.79
   * - 1 dB point, peak differential (V)
     - 0.403
     - 0.414
     - 0.263
     - 0.252
   * - output level (V)
     - 0.249
     - 0.250
     - 0.222
     - 0.212
   * - pair saturation margin (V)
     - 0.279
     - 0.282
     - 0.080
     - 0.069
   * - tail saturation margin (V)
     - 0.122
     - 0.084
     - 0.478
     - 0.229
   * - level loop phase margin (degrees)
     - 66.1
     - 70.1
     - 68.1
     - 77.1
   * - current (mA)
     - 2.22
     - 2.70
     - 2.00
     - 2.33

5. Gate bias DAC and bias reference
===================================

The DAC bench (benches/dac_block.sp) and the bias bench
(benches/bias_block.sp) give the figures below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - step of the gate bias law (mV)
     - 15.32
     - 15.99
     - 28.49
     - 27.38
   * - largest distance from the law (mV)
     - 0.0005
     - 0.0006
     - 0.0244
     - 0.0131
   * - VG at code 0 (V)
     - 0.466
     - 0.472
     - 0.257
     - 0.264
   * - VG at code 15 (V)
     - 0.696
     - 0.712
     - 0.685
     - 0.674

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
     - fast_hot, 1.08 V
   * - reference current (uA)
     - 6.06
     - 7.71
     - 10.23
     - 12.63
   * - against n UT ln(8) / R (%)
     - -6.5
     - -2.6
     - -0.3
     - 0.8
   * - IPRE (uA)
     - 274
     - 344
     - 524
     - 600
   * - ILOI, flat core (uA)
     - 119.1
     - 164.7
     - 137.4
     - 171.2
   * - IIF (uA)
     - 32.3
     - 40.6
     - 60.8
     - 70.7
   * - IDAC (uA)
     - 19.7
     - 24.5
     - 36.1
     - 41.7

6. Mixer core
=============

The mixer core bench (benches/mixer_core_block.sp, signoff/mixer_core.toml)
gives the figures below. Its LO comes from stand-in buffers.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - slow_cold
     - slow_cold_bcs
     - fast_hot_wcs
   * - gain, collectors to IF nodes (dB)
     - -7.76
     - -8.14
     - -7.13
   * - gain at 300 MHz less 100 MHz (dB)
     - -0.045
     - -0.052
     - -0.036
   * - LO swing at the gates (V)
     - 0.294
     - 0.290
     - 0.472
   * - gate bias (V)
     - 0.632
     - 0.613
     - 0.519
