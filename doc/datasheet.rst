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

Unless a row says otherwise, the figures come from run A, `bash .ci/run`
(`make check`, the sign-off of every configuration in signoff/) on a clean
clone of commit 97cf6aa on 2026-12-21, in which all three configurations
gave SIGNOFF PASS. The offset and leakage rows are the worst of 20
fixed-seed mismatch samples at tt, at the stored code.

5.2 Specification rows
----------------------

The rows of the specification, with their limits, are listed below.

==========================  =======================  =====  =========  ========  ========  =========  ======
Row                         Limit                    tt     slow_cold  slow_hot  fast_hot  View       Status
==========================  =======================  =====  =========  ========  ========  =========  ======
gain_typical (dB)           at least 0 at tt         10.60                                 extracted  met
gain (dB)                   at least -3              10.60  7.99       7.23      10.85     extracted  met
gain_300mhz (dB)            at least -3              -0.57  -0.65      -0.60     -0.49     extracted  met
model_gain (dB)             at most 1                0.18   0.25       0.11      0.12      model      met
p1db, stretch (dBm)         at least -15             -21.3  -22.1      -17.7     -19.2     model      unmet
s11 (dB)                    at most -10              -15.5  -11.7      -10.4     -12.7     extracted  met
stability                   at least 1               1.179  1.179      1.179     1.178     schematic  met
noise_figure, stretch (dB)  at most 12               8.99   9.80       11.77     9.86      estimate   met
offset (mV)                 at most 15, 20 samples   3.19                                  extracted  met
lo2_leakage (dBm)           at most -40, 20 samples  -93.5                                 extracted  met
supply_power (mW)           at most 48 at tt         14.2                                  extracted  met
startup (%)                 at most 5                0.00   0.00       0.00      0.00      schematic  met
==========================  =======================  =====  =========  ========  ========  =========  ======

The gain rows are taken at the trimmed code of each corner (7, 9, 7 and 6),
and the offset, leakage, supply and noise rows at the stored code 7. The
gain is fitted over 1 to 7 ns of a 7 ns two-tone transient at 0.5 ps.
model_gain is the magnitude of the model's gain less the whole circuit's,
both at the trimmed code. S11 is taken with the LO running, on the schematic
pre-amplifier loaded by the extracted mixer core, and stability is the least
Edwards-Sinsky mu of the schematic pre-amplifier from 1 to 100 GHz. The
startup row holds the bias reference current 10 us after a 10 us supply ramp
against its settled value.

At the trimmed codes of slow_cold (9) and fast_hot (6) the noise estimate is
9.42 and 9.85 dB (run C). The input P1dB misses its stretch limit because
the IF buffer's output law bends at 0.12 to 0.24 V differential, with an
output level I R near 0.1 V a side, and because the pre-amplifier and mixer
alone compress by 1 dB at -18 to -15 dBm.

5.3 Rows of the project
-----------------------

The project holds the rows below as well.

=====================  =====================  =====  =========  ========  ========  ===============
Row                    Limit                  tt     slow_cold  slow_hot  fast_hot  View
=====================  =====================  =====  =========  ========  ========  ===============
gain_below (dB)        at least -3            10.53  7.92       7.13      10.82     extracted
gain_above (dB)        at least -3            10.52  7.95       7.16      10.66     extracted
gain_stored (dB)       at least -3            10.60  7.73       7.23      10.66     extracted
trim_code              3 to 12                7      9          7         6         model
gate_step (mV)         15 to 30               21.97  15.32      24.69     29.39     model, schematic DAC
gate_law (mV)          at most 3              0.001  0.001      0.014     0.020     model, schematic DAC
startup_band (%)       -15 to 15              -0.8   -6.5       -4.5      3.4       schematic
stability_common_mode  at least 1             1.179  1.179      1.179     1.178     schematic
offset_sigma (mV)      at most 5, 20 samples  1.24                                  extracted
mixer_core_gain (dB)   at least -9            -7.11  -7.76      -6.87     -7.15     extracted block
if_buffer_gain (dB)    at least 2             2.94   3.12       3.12      2.87      extracted block
=====================  =====================  =====  =========  ========  ========  ===============

gain_below and gain_above are the whole circuit at the codes either side of
the trimmed code, and gain_stored at the code stored from tt, each at the
corner's own supply and temperature. gate_step is the step of the model's
gate bias law VG = V0 + code x step, fitted to the gate bias of every code
from the DAC's DC run, and gate_law the largest distance of a code from that
law. startup_band holds the reference current 10 us after the ramp within
15 % of n UT ln(8) / R, so a core that stays off fails it. mixer_core_gain
and if_buffer_gain belong to the drawn blocks' own configurations and are
taken on each block alone.

5.4 Design figures
------------------

Run A also gives the design figures below, which have no row (extracted).

=============================================  =====  =========  ========  ========
Figure                                         tt     slow_cold  slow_hot  fast_hot
=============================================  =====  =========  ========  ========
LO swing at the switch gates (V)               0.40   0.32       0.42      0.43
peak Vds of the LO pair (V)                    1.33   1.18       1.25      1.41
peak Vdg of the LO pair (V)                    0.91   0.77       0.81      1.00
mean gate bias over the window (V)             0.523  0.603      0.542     0.442
S11 with the LO off (dB)                       -15.0  -12.2      -10.8     -12.3
pre-amplifier noise figure (dB)                2.86   2.66       4.09      3.17
mixer gain, collectors to IF output (dB)       -3.93  -5.57      -4.58     -4.28
=============================================  =====  =========  ========  ========

The LO and gate bias figures are taken in the conv bench at the trimmed
code, and the last two rows in the noise bench at the stored code.

6. Gate bias trim
=================

6.1 Model
---------

The model (model/rakora.sv) takes the complex envelope of the RF port's
differential voltage about twice the LO frequency and gives the differential
IF voltage on the load and the supply current. A code sets the gate bias by
the DAC's law VG = V0 + code x step. The front's gain (RF port to mixer
output), the time constant of the mixer output's pole, the output offset and
the supply current follow natural cubic splines in VG through the points
measured at five codes, and a code whose gain the law puts at or under
0.01 is held there and flagged. The IF buffer adds its gain and pole, and
compression comes from two Rapp laws, one on the RF envelope for the
pre-amplifier and mixer and one on the IF buffer's output.

The conv bench fits the parameters at each corner (benches/conv.tcl, with
the fit in benches/blocks.tcl) from the block runs listed below, and no
block run is made twice at a corner except the DC run, which the DAC's own
bench makes as well. The same fit without the whole-circuit runs is the
model bench (`make model`).

===============  ========================================================  ======================================================================================
Run              Blocks and stand-ins                                      Gives
===============  ========================================================  ======================================================================================
dc               bias and bias_dac, outputs into the stages' diodes        bias currents, VG and DAC output resistance at every code, the gate bias law
if_buffer        if_buffer (extracted) with a copy of the bias block       gain at 100 and 300 MHz, input capacitance, offset, current, compression at 11 levels
lo               both lo_buffer cells into the mixer core (extracted)      LO waveform at the buffer outputs at code 8, three harmonics
front (5)        preamp and mixer core (extracted) at codes 0, 4, 8, 12    gain from the RF port to the mixer output at 100 and 300 MHz, offset, current
                 and 15, LO from the lo run
compression (2)  as front, at code 8, one tone of 80 or 250 mV             compression of the pre-amplifier and mixer
===============  ========================================================  ======================================================================================

The dc run is the deck of the DAC's block bench (benches/dac_block.sp
includes benches/model/dc.sp), and the if_buffer run is the deck of the IF
buffer's block bench with the bias block's copy in place of its PTAT
stand-in. The model's gain at every code lies within 0.1 dB of the earlier
fit, which took a front run at each of the sixteen codes (its gains in the
README of commit adacbd0 against run A). The front runs keep stand-ins for
the bias output and the DAC, valued from the dc run, because the DAC's 77
MOS instances double a front run's time
(doc/notes/model-front-real-blocks.md). Run again alone
on the machine of run A from that run's decks, the dc, lo, if_buffer and
front runs at tt took 13, 29, 68 and 52 CPU seconds.

6.2 Trim routine
----------------

The trim routine (trim/routine.py) runs on the model under cocotb in Icarus
Verilog. It drives a 1 mV tone at 100 MHz IF at each code, keeps the code
of highest gain and measures there the gain at 300 MHz, the IF response from
100 MHz to 2 GHz and the input 1 dB compression point. It fails on a missing
or non-finite gain and on a best code below 3 or above 12. The code kept at
tt is stored in trim/typical_code.sp, and the conv bench fails at tt when
that file is stale.

The model's gain against code and the trimmed code at each corner (run A)
are listed below in dB.

=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====
Corner         0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15  Code
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====
tt          6.25   7.53   8.58   9.42  10.04  10.45  10.69  10.77  10.71  10.50  10.17   9.72   9.17   8.51   7.76   6.91     7
slow_cold   2.61   3.84   4.89   5.79   6.53   7.14   7.61   7.95   8.15   8.24   8.21   8.07   7.84   7.51   7.10   6.63     9
slow_hot    2.15   3.59   4.77   5.71   6.42   6.92   7.21   7.34   7.30   7.09   6.74   6.25   5.63   4.91   4.07   3.11     7
fast_hot    6.56   8.03   9.20  10.07  10.65  10.93  10.97  10.79  10.41   9.85   9.12   8.23   7.21   6.07   4.79   3.31     6
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====

The whole circuit at the same codes (extracted, run A) is given below in dB.

=========  ==========  ============  ==========
Corner     code below  trimmed code  code above
=========  ==========  ============  ==========
tt         10.53       10.60         10.52
slow_cold  7.92        7.99          7.95
slow_hot   7.13        7.23          7.16
fast_hot   10.82       10.85         10.66
=========  ==========  ============  ==========

A whole-circuit sweep of every code at tt (run D, extracted) gives the gains
below in dB. The model lies within 0.19 dB of it at every code, and
both keep code 7.

=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Code       0      1      2      3      4      5      6      7      8      9     10     11     12     13     14     15
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt      6.44   7.59   8.56   9.33   9.91  10.31  10.53  10.60  10.52  10.31   9.99   9.55   9.01   8.37   7.63   6.80
=====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

The model's supply current at the trimmed code is 11.8, 7.2, 11.5 and 18.0
mA, and its offset, which carries no mismatch, is under 0.25 mV (run A).

7. Typical curves
=================

Every curve below is generated by doc/plots.py (`make plots`) from the
runs named under it. The model's curves are the trim routine's own runs of
the model.

.. figure:: figures/gain_code.png

   Conversion gain against code at each corner. Lines are the model and
   crosses the whole circuit (extracted) at the trimmed code and its
   neighbours, both from run A.

.. figure:: figures/gain_if.png

   Conversion gain against IF frequency at the trimmed code. Lines are the
   model's IF sweep by the trim routine and crosses the whole circuit
   (extracted) at 100 and 300 MHz, both from run A.

.. figure:: figures/s11.png

   Differential S11 from 22 to 26 GHz with the LO running, schematic
   pre-amplifier loaded by the extracted mixer core, from run A.

.. figure:: figures/compression.png

   IF output power against RF input power at tt and the trimmed code, 100
   MHz IF. The line is the trim routine's level sweep of the model from run
   A, and the crosses are the whole circuit (extracted) at two single-tone
   levels, from run B.

The model's input P1dB at tt is -21.3 dBm (run A). The whole circuit at two
single-tone levels (run B, extracted) gives 0.49 dB of compression at -24.0
dBm and 2.24 dB at -18.0 dBm against its small-tone gain in run A, and the
model's level sweep in run A gives 0.46 and 2.28 dB at the same input
powers.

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
A      `time bash .ci/run` (`make check`) with an empty HOME on a clean clone of
       commit 97cf6aa, 2026-12-21, the sign-off of every configuration in signoff/
B      `signoff sim signoff/rakora.toml sweep --corner tt --at arf=0.0282,0.0562
       --at arf300=0 --out build/p1db` on 2026-12-21, at commit e0de099
C      `signoff sim signoff/rakora.toml noise --corner slow_cold --at code=9` and
       the same at fast_hot with code 6, on 2026-12-21, at commit e0de099
D      `make sweep CORNER=tt CODES=0,1,...,15` on 2026-12-21, at commit e0de099
=====  ==========================================================================

The circuit and the benches of runs B, C and D are unchanged at the commit
of run A.
