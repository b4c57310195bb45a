.. ---------------------------------------------------------------------------
.. datasheet.rst    Rakora 24 GHz zero-IF downconverter datasheet
.. ---------------------------------------------------------------------------

================================================
Rakora 24 GHz zero-IF downconverter, IHP SG13G2
================================================

1. Description
==============

Rakora is a downconverter hard macro for automotive FMCW radar receivers in
the 24 GHz band. A pseudo-differential npn13G2 pre-amplifier drives a passive
double-balanced subharmonic mixer of eight sg13_lv NMOS switches in two
quads in series, driven by four LO phases at 12 GHz. A path from RF to IF
conducts only while its I and Q switches both conduct, so the mixer converts
at twice the LO frequency and the LO itself stays out of the RF band. A PMOS
IF buffer drives a 2 kohm differential load. A 4-bit DAC sets the switch gate
bias as a replica of the switch threshold plus a PTAT step per code, and a
PTAT reference biases every block. The macro runs from one 1.2 V supply and
has no clock or on-chip logic.

The gate bias code is trimmed per part. A test program sweeps the 16 codes
on a real-number model of the macro whose parameters come from block
simulations, keeps the code of highest gain and stores it. The part then
runs at that code.

2. Block diagram
================

The blocks and their connections are shown below.

::

                 +--------+  RFC   +------------+  IFM   +-----------+
    RFP, RFN --->| preamp |------->| mixer_core |------->| if_buffer |---> IFP, IFN
                 +--------+        +------------+        +-----------+
                                LOI ^   LOQ ^    ^ VG
                 +-----------+      |       |    |
    LOIP, LOIN ->| lo_buffer |------+       |    |
                 +-----------+              |    |
                 +-----------+              |    |
    LOQP, LOQN ->| lo_buffer |--------------+    |
                 +-----------+                   |
                 +-----------+                   |
    CODE3..0 --->| bias_dac  |-------------------+
                 +-----------+

    bias: IPRE to preamp, ILOI and ILOQ to the LO buffers,
          IIF to if_buffer, IDAC to bias_dac

The mixer core and the IF buffer are drawn. The other blocks are schematic
cells of the kit's devices, and the coils are lumped models with a Q of 15
at 24 GHz and 12 at 12 GHz, outside the drawn core.

3. Ports
========

The macro's ports are listed below.

============  =========  ======================================================
Port          Direction  Description
============  =========  ======================================================
VDD, VSS      supply     1.2 V (1.08 to 1.32 V) and ground
RFP, RFN      input      RF, 100 ohm differential, AC-coupled inside
LOIP, LOIN    input      LO 0 and 180 degrees, 12 GHz, 0 dBm from 100 ohm
LOQP, LOQN    input      LO 90 and 270 degrees, as LOI
IFP, IFN      output     IF into 2 kohm differential with 0.3 pF on each side
CODE3..CODE0  input      gate bias code, CMOS levels, CODE3 is the MSB
============  =========  ======================================================

4. Operating conditions
=======================

Every figure of this datasheet is taken under the conditions below.

====================  ==================================================
Condition             Value
====================  ==================================================
Supply                1.08 to 1.32 V
Temperature           -40 to 105 C
RF                    24.1 GHz from 100 ohm differential, 100 MHz IF
LO                    0 dBm per differential phase from 100 ohm, 12 GHz
IF load               2 kohm differential, 0.3 pF on each side
Code                  the trimmed code of the corner, unless named
====================  ==================================================

The corners are given below. Every passive and the HBT are at their worst
case (wcs) with slow transistors and at their best case (bcs) with fast ones.

=========  ==========  ======  ===========
Corner     MOS         Supply  Temperature
=========  ==========  ======  ===========
tt         typical     1.20 V  27 C
slow_cold  ss          1.08 V  -40 C
slow_hot   ss          1.08 V  105 C
fast_hot   ff          1.32 V  105 C
=========  ==========  ======  ===========

5. Electrical characteristics
=============================

5.1 Views and runs
------------------

Each figure names its view. "Extracted" is the whole circuit with the
mixer core and IF buffer from their extracted layouts (capacitance only) and
the other blocks from their schematics. "Model" is the real-number model,
fitted at that corner from block runs on the same views. The estimate of the
noise figure combines .noise of the pre-amplifier and the IF buffer with the
mixer's simulated gain, because ngspice has no periodic noise analysis.

Unless a row says otherwise, the figures come from run A, `make check`
(`signoff run` on every configuration in signoff/) on 2026-12-21. The model's
figures (model_gain, p1db, trim_code and section 6) come from run E, the model
bench at every corner after its LO run was lengthened, and model_gain is the
model's gain there less the whole circuit's gain in run A. The offset and
leakage rows are the worst of 20 fixed-seed mismatch samples at tt, at the
stored code.

5.2 Specification rows
----------------------

The rows of the specification, with their limits, are listed below.

==========================  =======================  =====  =========  ========  ========  =========  ======
Row                         Limit                    tt     slow_cold  slow_hot  fast_hot  View       Status
==========================  =======================  =====  =========  ========  ========  =========  ======
gain_typical (dB)           at least 0 at tt         10.58                                 extracted  met
gain (dB)                   at least -3              10.58  7.98       7.21      10.83     extracted  met
gain_300mhz (dB)            at least -3              -0.56  -0.66      -0.60     -0.48     extracted  met
model_gain (dB)             at most 1                0.18   0.22       0.12      0.14      model      met
p1db, stretch (dBm)         at least -15             -21.0  -22.0      -17.7     -19.2     model      unmet
s11 (dB)                    at most -10              -15.5  -11.7      -10.4     -12.7     extracted  met
stability                   at least 1               1.179  1.179      1.179     1.178     schematic  met
noise_figure, stretch (dB)  at most 12               9.3    10.4       12.1      10.0      estimate   unmet
offset (mV)                 at most 15, 20 samples   3.18                                  extracted  met
lo2_leakage (dBm)           at most -40, 20 samples  -93.5                                 extracted  met
supply_power (mW)           at most 48 at tt         14.2                                  extracted  met
startup (%)                 at most 5                0.00   0.00       0.00      0.00      schematic  met
==========================  =======================  =====  =========  ========  ========  =========  ======

The gain rows are taken at the trimmed code of each corner (7, 9, 7 and 6),
and the offset, leakage and supply rows at the stored code 7. model_gain is
the magnitude of the model's gain less the whole circuit's, both at the
trimmed code. S11 is taken with the LO running, on the schematic
pre-amplifier loaded by the extracted mixer core, and stability is the least
Edwards-Sinsky mu of the schematic pre-amplifier from 1 to 100 GHz. The
startup row holds the bias reference current 10 us after a 10 us supply ramp
against its settled value.

The noise figure row is taken at the stored code 7. At the trimmed codes of
slow_cold (9) and fast_hot (6) it is 10.1 and 10.0 dB (run C). At slow_hot
the pre-amplifier's own noise figure is 4.1 dB against 2.9 dB at tt, which
sets the miss. The input P1dB misses its stretch limit because the IF
buffer's output law bends at 0.12 to 0.24 V differential, with an output
level I R near 0.1 V a side, and because the pre-amplifier and mixer alone
compress by 1 dB at -17.6 to -14.8 dBm (run E).

5.3 Rows of the project
-----------------------

The project holds the rows below as well.

=====================  =====================  =====  =========  ========  ========  ===============
Row                    Limit                  tt     slow_cold  slow_hot  fast_hot  View
=====================  =====================  =====  =========  ========  ========  ===============
gain_below (dB)        at least -3            10.52  7.91       7.11      10.80     extracted
gain_above (dB)        at least -3            10.51  7.94       7.15      10.65     extracted
gain_stored (dB)       at least -3            10.58  7.72       7.21      10.65     extracted
trim_code              3 to 12                7      9          7         6         model
startup_band (%)       -15 to 15              -0.8   -6.5       -4.5      3.4       schematic
stability_common_mode  at least 1             1.179  1.179      1.179     1.178     schematic
offset_sigma (mV)      at most 5, 20 samples  1.24                                  extracted
mixer_core_gain (dB)   at least -9            -7.11  -7.76      -6.87     -7.15     extracted block
if_buffer_gain (dB)    at least 2             2.94   3.12       3.12      2.87      extracted block
=====================  =====================  =====  =========  ========  ========  ===============

gain_below and gain_above are the whole circuit at the codes either side of
the trimmed code, and gain_stored at the code stored from tt, each at the
corner's own supply and temperature. startup_band holds the reference
current 10 us after the ramp within 15 % of n UT ln(8) / R, so a core that
stays off fails it. mixer_core_gain and if_buffer_gain belong to the drawn
blocks' own configurations and are taken on each block alone.

5.4 Design figures
------------------

Run A also gives the design figures below, which have no row (extracted).

=============================================  =====  =========  ========  ========
Figure                                         tt     slow_cold  slow_hot  fast_hot
=============================================  =====  =========  ========  ========
LO swing at the switch gates (V)               0.40   0.32       0.42      0.43
peak Vds of the LO pair (V)                    1.33   1.17       1.24      1.41
peak Vdg of the LO pair (V)                    0.91   0.76       0.81      1.00
mean gate bias over the window (V)             0.523  0.603      0.542     0.442
S11 with the LO off (dB)                       -15.0  -12.2      -10.8     -12.3
pre-amplifier noise figure (dB)                2.9    2.7        4.1       3.2
=============================================  =====  =========  ========  ========

The LO and gate bias figures are taken in the conv bench at the trimmed
code.

6. Gate bias trim
=================

6.1 Model
---------

The model (model/rakora.sv) takes the complex envelope of the RF port's
differential voltage about twice the LO frequency and gives the differential
IF voltage on the load and the supply current. For each code it holds the
front gain (port to mixer output), a pole for the mixer output, the output
offset and the supply current. The IF buffer adds its gain and pole, and
compression comes from two Rapp laws, one on the RF envelope for the
pre-amplifier and mixer and one on the IF buffer's output.

Its parameters are fitted at each corner by the model bench
(benches/model.tcl) from the block runs listed below. Each run lasts at most
about 30 s, and the 16 code runs use a 5.5 ns least-squares window.

===============  =====================================================  =======================================================================================
Run              Blocks and stand-ins                                   Gives
===============  =====================================================  =======================================================================================
dc               bias and bias_dac, outputs into the stages' diodes     bias currents, VG and DAC output resistance per code
if_buffer        if_buffer (extracted) with its own bias block          gain at 100 and 300 MHz, input capacitance, offset, current, compression at four levels
lo               both lo_buffer cells into the mixer core (extracted)   LO waveform at the buffer outputs, three harmonics
front (16)       preamp and mixer core (extracted), LO from the lo run  gain from the RF port to the mixer output at 100 and 300 MHz, offset, current
compression (2)  as front, at code 8, one tone of 80 or 250 mV          compression of the pre-amplifier and mixer
===============  =====================================================  =======================================================================================

Alone on one core, the dc, if_buffer and lo runs take 6, 14 and 22 s, and
each front run 23 s.

6.2 Trim routine
----------------

The trim routine (trim/routine.py) runs on the model under cocotb in Icarus
Verilog. It drives a 1 mV tone at 100 MHz IF at each code, keeps the code
of highest gain and measures the gain at 300 MHz and the input 1 dB
compression point there. It fails on a missing or non-finite gain and on a
best code below 3 or above 12. The code kept at tt is stored in
trim/typical_code.sp, and the conv bench fails at tt when that file is stale.

The model's gain against code and the trimmed code at each corner (run E)
are listed below in dB, with the transistors' gain at the trimmed code and
its two neighbours from the conv bench of run A.

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====
Corner         0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15  Code
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====
tt          6.23   7.52   8.58   9.41  10.02  10.45  10.69  10.77  10.70  10.49  10.16   9.71   9.15   8.49   7.74   6.89     7
slow_cold   2.55   3.74   4.80   5.72   6.49   7.11   7.58   7.91   8.11   8.20   8.16   8.03   7.80   7.47   7.07   6.58     9
slow_hot    2.10   3.51   4.71   5.67   6.40   6.91   7.21   7.33   7.28   7.07   6.71   6.22   5.60   4.87   4.02   3.07     7
fast_hot    6.55   8.06   9.24  10.09  10.64  10.93  10.97  10.79  10.41   9.85   9.12   8.24   7.20   6.03   4.72   3.30     6
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====

The whole circuit at the same codes (extracted, run A) is given below in dB.

=========  ==========  ============  ==========
Corner     code below  trimmed code  code above
=========  ==========  ============  ==========
tt         10.52       10.58         10.51
slow_cold  7.91        7.98          7.94
slow_hot   7.11        7.21          7.15
fast_hot   10.80       10.83         10.65
=========  ==========  ============  ==========

A whole-circuit sweep of every code at tt (run D, extracted) gives the gains
below in dB. The model lies within 0.2 dB of it at every code, and within
0.23 dB of every code that run D swept at the other corners. Partial sweeps of the other
corners in the same run found best codes of 9, 7 and 6, the model's trimmed
codes.

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Code       0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      6.26   7.51   8.53   9.32   9.90  10.30  10.52  10.58  10.51  10.30   9.97   9.54   8.99   8.35   7.62   6.79
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The model's supply current at the trimmed code is 11.8, 7.2, 11.5 and 18.0
mA, and its offset, which carries no mismatch, is under 0.25 mV (run E).

7. Typical curves
=================

Every curve below is generated by doc/plots.py (`make plots`) from the
runs named under it.

.. figure:: figures/gain_code.png

   Conversion gain against code at each corner. Lines are the model from
   run E, crosses the whole circuit (extracted) at the trimmed code and its
   neighbours, from run A.

.. figure:: figures/gain_if.png

   Conversion gain against IF frequency at the trimmed code. Lines are the
   model from run E, crosses the whole circuit (extracted) at 100 and 300 MHz,
   from run A.

.. figure:: figures/s11.png

   Differential S11 from 22 to 26 GHz with the LO running, schematic
   pre-amplifier loaded by the extracted mixer core, from run A.

.. figure:: figures/compression.png

   IF output power against RF input power at tt and the trimmed code, 100
   MHz IF. The line is the model from run E, and the crosses are the whole
   circuit (extracted) at two single-tone levels, from run B.

The model's input P1dB at tt is -21.0 dBm (run E). The whole circuit at two
single tone levels (run B, extracted) gives 0.50 dB of compression at -24.0
dBm and 2.25 dB at -18.0 dBm, against 0.39 and 2.17 dB from the model at the
same input powers.

8. Layout
=========

The mixer core and the IF buffer are drawn by layout/mixer_core.tcl and
layout/if_buffer.tcl from the kit's generators. Both give zero DRC errors,
an LVS match and a capacitance-only extraction in their own configurations
(signoff/mixer_core.toml and signoff/if_buffer.toml). The pictures are
generated from the layouts by layout/picture.py.

The sizes and wiring capacitances below come from signoff's extraction in
run A.

==========  ============  ===========  ==========================
Block       Size (um)     Area (um2)   Wiring capacitance (fF)
==========  ============  ===========  ==========================
mixer_core  100.0 x 79.6  7953         189
if_buffer   74.5 x 24.4   1814         400
==========  ============  ===========  ==========================

.. figure:: figures/mixer_core.png

   Mixer core. The eight switches form a 2 x 4 array with a dummy at each
   row end, with the I quad at the corners and the Q quad in the middle, so
   each LO phase is a diagonal pair through the array's centre.

.. figure:: figures/if_buffer.png

   IF buffer. The pair is split into halves in the order P N N P with a
   dummy at each end, with the tail mirror's reference between its halves.


9. Runs
=======

The runs that made the figures of this datasheet are listed below.

=====  ==========================================================================
Run    Command
=====  ==========================================================================
A      `make check` on 2026-12-21, the sign-off of every configuration in signoff/
B      `signoff sim signoff/rakora.toml sweep --corner tt --at arf=0.0282,0.0562
       --at arf300=0` on 2026-12-21 (build/p1db)
C      `signoff sim signoff/rakora.toml noise --corner slow_cold --at code=9` and
       the same at fast_hot with code 6, on 2026-12-21
D      the whole circuit (extracted) over codes through `signoff sim ... --at
       code=...` on 2026-12-20 and 2026-12-21, on the circuit of commit b66a6b1,
       which later commits leave unchanged
E      `make model` on 2026-12-21, the model bench at every corner, with the
       6 ns LO run
=====  ==========================================================================
