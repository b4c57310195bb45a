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
IF buffer with degenerated split tails drives a 2 kohm differential load,
and a local loop holds its output level at half a PMOS threshold reference,
so the output range follows the PMOS threshold magnitude. A 4-bit DAC sets the switch gate bias as a
replica of the switch threshold plus a PTAT step per code. A PTAT reference
biases the pre-amplifier, the DAC and the IF buffer, and a second core with
an rsil resistor gives the LO buffers a current that is flat over
temperature, so their limited swing holds near 0.6 V. The macro runs from
one 1.2 V supply and has no clock or on-chip logic.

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
running whole circuit's gain and the mixer's simulated output resistance,
because ngspice has no periodic noise analysis.

Unless a row says otherwise, the figures come from run A, `bash .ci/run`
(`make check`, the sign-off of every configuration in signoff/) on a clean
clone of commit 52b9e1d on 2026-12-21, in which all three configurations
gave SIGNOFF PASS. The offset and leakage rows are the worst of 20
fixed-seed mismatch samples at tt, at the stored code.

5.2 Specification rows
----------------------

The rows of the specification, with their limits, are listed below.

==========================  =======================  =====  =========  ========  ========  =========  ======
Row                         Limit                    tt     slow_cold  slow_hot  fast_hot  View       Status
==========================  =======================  =====  =========  ========  ========  =========  ======
gain_typical (dB)           at least 0 at tt         7.80                                  extracted  met
gain (dB)                   at least -3              7.80   8.65       5.75      5.66      extracted  met
gain_300mhz (dB)            at least -3              -0.38  -0.45      -0.47     -0.32     extracted  met
model_gain (dB)             at most 1                0.13   0.10       0.07      0.14      model      met
p1db, stretch (dBm)         at least -15             -14.1  -14.3      -13.8     -14.2     model      met
s11 (dB)                    at most -10              -16.0  -13.0      -12.3     -14.0     extracted  met
stability                   at least 1               1.216  1.217      1.217     1.216     schematic  met
noise_figure, stretch (dB)  at most 12               8.50   7.83       11.47     10.01     estimate   met
offset (mV)                 at most 15, 20 samples   2.23                                  extracted  met
lo2_leakage (dBm)           at most -40, 20 samples  -73.7                                 extracted  met
supply_power (mW)           at most 48 at tt         17.3                                  extracted  met
startup (%)                 at most 5                0.00   0.00       0.00      0.00      schematic  met
==========================  =======================  =====  =========  ========  ========  =========  ======

The gain rows are taken at the trimmed code of each corner (6, 7, 7 and 6),
and the offset, leakage, supply and noise rows at the stored code 6. The
gain is fitted over 1 to 7 ns of a 7 ns two-tone transient at 0.5 ps.
model_gain is the magnitude of the model's gain less the whole circuit's,
both at the trimmed code. S11 is taken with the LO running, on the schematic
pre-amplifier loaded by the extracted mixer core, and stability is the least
Edwards-Sinsky mu of the schematic pre-amplifier from 1 to 100 GHz. The
startup row holds the bias reference current 10 us after a 10 us supply ramp
against its settled value.

Both stretch rows are met at every corner. The noise figure estimate
refers the mixer's and IF buffer's noise to the input through the running
circuit's own gain from the source to the IF output, and the two rows trade
through the pre-amplifier's gain (section 5.8). The gain is shared out for
range rather than for size: 11.85 to 12.69 dB in the pre-amplifier, -4.4 to
-6.2 dB in the mixer and -0.5 to +0.9 dB in the IF buffer (section 5.5), so
the macro gives 5.7 to 8.7 dB.

5.3 Rows of the project
-----------------------

The project holds the rows below as well.

======================  =====================  =====  =========  ========  ========  ===============
Row                     Limit                  tt     slow_cold  slow_hot  fast_hot  View
======================  =====================  =====  =========  ========  ========  ===============
gain_below (dB)         at least -3            7.78   8.65       5.73      5.68      extracted
gain_above (dB)         at least -3            7.77   8.62       5.68      5.52      extracted
gain_stored (dB)        at least -3            7.80   8.65       5.73      5.66      extracted
trim_code               3 to 12                6      7          7         6         model
gate_step (mV)          15 to 30               21.97  15.32      24.70     29.39     model, schematic DAC
gate_law (mV)           at most 3              0.001  0.001      0.014     0.019     model, schematic DAC
startup_band (%)        -15 to 15              -0.8   -6.5       -4.5      3.4       schematic
startup_flat (%)        at most 5              0.00   0.00       0.00      0.00      schematic
lo_stress_vds (V)       at most 1.5                                        1.471     schematic LO buffer
lo_stress_vdg (V)       at most 1.5                                        1.105     schematic LO buffer
stability_common_mode   at least 1             1.216  1.217      1.217     1.216     schematic
offset_sigma (mV)       at most 5, 20 samples  0.92                                  extracted
mixer_core_gain (dB)    at least -9            -7.11  -7.76      -6.87     -7.15     extracted block
if_buffer_gain (dB)     -1 to 1                0.14   0.77       -0.19     -0.62     extracted block
if_buffer_compression   at least 0.25 V        0.353  0.403      0.335     0.274     extracted block
if_buffer_level_loop    at least 45 degrees    67.9   66.1       80.3      71.1      extracted block
======================  =====================  =====  =========  ========  ========  ===============

gain_below and gain_above are the whole circuit at the codes either side of
the trimmed code, and gain_stored at the code stored from tt, each at the
corner's own supply and temperature. gate_step is the step of the model's
gate bias law VG = V0 + code x step, fitted to the gate bias of every code
from the DAC's DC run, and gate_law the largest distance of a code from that
law. startup_band holds the reference current 10 us after the ramp within
15 % of n UT ln(8) / R, so a core that stays off fails it, and startup_flat
holds the flat core's current against a copy held conducting. The LO stress
rows are taken at +3 dBm of LO from 100 ohm at fast_hot alone, on the LO
buffer's bench into the extracted mixer core and fed from the bias block.
Their 1.5 V is the project's limit; the kit model's limit is 1.6 V. The
pair's peak Vds is higher cold at 1.32 V than at fast_hot. There it exceeds
the 1.5 V of these rows at 0 dBm of LO, and the kit model's 1.6 V at +3 dBm.
At the crossing of slow transistors with bcs passives at 1.08 V, which no
sign-off corner names, the peak Vds at +3 dBm reaches 1.557 V
(doc/crossings.rst). Both cases stand in signoff/pending. The last four rows
belong to the drawn blocks' own configurations and are taken on each block
alone; if_buffer_compression is the peak differential output at 1 dB of
compression, and if_buffer_level_loop the phase margin of the IF buffer's
level loop.

5.4 Design figures
------------------

Run A also gives the design figures below, which have no row (extracted).

=============================================  =====  =========  ========  ========
Figure                                         tt     slow_cold  slow_hot  fast_hot
=============================================  =====  =========  ========  ========
LO swing at the switch gates (V)               0.59   0.58       0.53      0.54
peak Vds of the LO pair (V)                    1.38   1.34       1.25      1.32
peak Vdg of the LO pair (V)                    0.94   0.89       0.86      0.91
mean gate bias over the window (V)             0.501  0.572      0.542     0.442
S11 with the LO off (dB)                       -15.1  -11.7      -11.3     -13.3
pre-amplifier noise figure (dB)                2.57   2.33       3.50      2.87
mixer gain, collectors to IF output (dB)       -4.97  -3.99      -6.35     -6.88
mixer output resistance, a side (ohm)          195    198        217       198
=============================================  =====  =========  ========  ========

The LO and gate bias figures are taken in the conv bench at the trimmed
code, and the last three rows in the noise bench at the stored code. The
noise bench injects 2 uA at 400 MHz into the IF nodes of the running whole
circuit and takes the real part of their admittance as the mixer's output
resistance, whose thermal noise stands for the mixer's own noise.

5.5 Stage gain and compression
------------------------------

The gain of each stage at the trimmed code is listed below in dB, for a
-40 dBm tone and at -15 dBm available from 100 ohm, with each stage's
compression at -15 dBm against the -40 dBm tone at the same corner and code
(run B, extracted).

=========  ======  =====  ======  =====  ===========  ============  ============  ============
Corner     preamp  mixer  buffer  total  total at      preamp        mixer         buffer
           -40     -40    -40     -40    -15 dBm       compression   compression   compression
=========  ======  =====  ======  =====  ===========  ============  ============  ============
tt         12.69   -4.99  0.27    7.83   7.02          0.00          0.63          0.14
slow_cold  12.46   -4.44  0.88    8.66   7.91          0.06          0.56          0.11
slow_hot   11.85   -5.81  -0.03   5.77   5.07          0.01          0.58          0.10
fast_hot   12.49   -6.23  -0.49   5.70   4.77          -0.02         0.71          0.21
=========  ======  =====  ======  =====  ===========  ============  ============  ============

At -20 dBm the totals compress by 0.26, 0.24, 0.22 and 0.29 dB, and at -15
dBm by 0.81, 0.76, 0.69 and 0.93 dB. The mixer takes most of the
compression, 0.56 to 0.71 dB against the 0.3 dB that its share of the budget
allows, and stands in signoff/pending. The pre-amplifier's gain of 11.85 to
12.69 dB is the one that the noise figure needs at slow_hot (section 5.8),
so the stage sum runs past the 0.7 dB of the budget at three corners while
the p1db row keeps 0.7 dB of margin. The model's level sweep at the trimmed
code (run A) gives 0.24 and 0.81 dB at -20 and -15 dBm at tt and 0.28 and
0.86 dB at slow_cold, within 0.1 dB of the transistors.
Note that the model's levels are the power at the port, which reads 0.3 to
1.3 dB under the available power of these runs because the input is not an
exact match. The landed design before this redesign compressed by 4.1 dB at
-15 dBm at tt, 2.4 dB of it in the IF buffer (doc/notes/stretch-measurements-landed.md).

5.6 Gain against LO drive
-------------------------

The gain at the trimmed code against the LO drive per differential phase,
from 100 ohm, is listed below in dB with the swing at the switch gates
(run C, extracted).

=========  ======  =====  ======  ===================
Corner     -3 dBm  0 dBm  +3 dBm  gate swing (V)
=========  ======  =====  ======  ===================
tt         7.03    7.80    8.15   0.48, 0.59, 0.66
slow_cold  8.16    8.65    8.77   0.50, 0.58, 0.61
=========  ======  =====  ======  ===================

The gain moves by -0.77 and +0.34 dB at tt and by -0.49 and +0.12 dB at
slow_cold. At +3 dBm at fast_hot the LO pair's peak Vds is 1.471 V and its
peak Vdg 1.106 V, with 0.64 V at the switch gates, inside the 1.5 V that the
rows lo_stress_vds and lo_stress_vdg hold. The +3 dBm column is no rating.
Cold at 1.32 V, +3 dBm of LO drives the LO pair past the kit model's 1.6 V.

5.7 Absolute maximum RF input
-----------------------------

A strong reflection or the transmitter's own leakage can drive the RF port
far past the compression point. The overdrive bench drives a tone burst of
2.5 ns at fast_hot, where the supply and the collector swing are highest, and
takes each device's peak against the kit model's limits (run D, extracted,
code 6).

===============  =====================  ===============  ===============  ======================  ===============
Available (dBm)  pre-amplifier Vce (V)  LO pair Vds (V)  LO pair Vdg (V)  switch gate-source (V)  gain after (dB)
===============  =====================  ===============  ===============  ======================  ===============
-11              1.566                  1.324            0.921            1.19                    -0.004
-10              1.600                  1.325            0.922            1.21                    -0.005
-9               1.638                  1.326            0.923            1.24                    -0.009
-8               1.679                  1.328            0.924            1.27                    -0.007
-5               1.811                  1.333            0.929            1.37                    -0.016
0                2.068                  1.352            0.946            1.59                    -0.028
===============  =====================  ===============  ===============  ======================  ===============

The pre-amplifier's collector sets the limit: its peak Vce reaches the
model's vce_max of 1.6 V at -10 dBm (1.59998 V), with no margin. The absolute
maximum RF input is therefore stated as -11 dBm available from 100 ohm
(1.566 V). It was -10 dBm with the 100 ohm de-Q of the earlier design, whose
pre-amplifier gave 0.6 dB less gain. The switch gate-source
column is an upper bound, from each gate to the lowest terminal of its quad.
The last column is the gain 1 to 5 ns after the burst against a run with
the small tone alone, so the gain is back within 0.03 dB 1 ns after a 0 dBm
burst.

5.8 Noise figure against compression
------------------------------------

The pre-amplifier's collector de-Q sets its gain, and with it the trade of
the two stretch rows: more gain refers the mixer's and IF buffer's noise to
a lower level at the input and drives the mixer harder. The design points
below differ only in that resistor (run E, and for 100 ohm the clean-clone
sign-off run of commit 9983e08, 2026-12-21). Each cell gives the worst
corner, slow_hot for the noise figure and slow_cold or fast_hot for P1dB;
doc/design_points.csv holds every corner and doc/figures/trade.png draws
them (section 7).

========  ===================  ==================  ===============  ===============
De-Q      NF, worst (dB)       P1dB, worst (dBm)   gain, tt (dB)    S11, worst (dB)
========  ===================  ==================  ===============  ===============
100 ohm   12.04, slow_hot      -13.8, slow_cold    7.19             -12.2
110 ohm   11.75, slow_hot      -14.04, slow_cold   7.50             -12.2
120 ohm   11.47, slow_hot      -14.31, slow_cold   7.80             -12.3
130 ohm   11.23, slow_hot      -14.55, fast_hot    8.06             -12.3
========  ===================  ==================  ===============  ===============

Each 10 ohm lowers the noise figure at slow_hot by 0.24 to 0.29 dB and the
worst P1dB by 0.24 to 0.27 dB. The circuit keeps 120 ohm, which leaves 0.53 dB
of margin on the noise figure and 0.69 dB on P1dB, the most that both rows
keep at once among these points, and a pre-amplifier gain of 11.85 to
12.69 dB, inside the 1.5 dB spread and the 13 dB ceiling of the stage
budget (run B). The 120 ohm figures are those of run A as well.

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
stand-in. The front runs keep stand-ins for the bias output and the DAC,
valued from the dc run, because the DAC's 77 MOS instances double a front
run's time (doc/notes/model-front-real-blocks.md).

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
tt          6.40   6.83   7.21   7.52   7.75   7.88   7.93   7.91   7.83   7.69   7.51   7.28   6.99   6.64   6.24   5.81     6
slow_cold   7.74   7.99   8.22   8.42   8.57   8.68   8.73   8.75   8.74   8.70   8.64   8.55   8.43   8.28   8.11   7.92     7
slow_hot    2.74   3.57   4.29   4.88   5.32   5.61   5.77   5.82   5.78   5.64   5.43   5.14   4.77   4.31   3.78   3.19     7
fast_hot    3.17   4.00   4.70   5.25   5.61   5.79   5.80   5.67   5.42   5.05   4.57   3.99   3.30   2.50   1.58   0.53     6
=========  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ====

The whole circuit at the same codes (extracted, run A) is given below in dB.

=========  ==========  ============  ==========
Corner     code below  trimmed code  code above
=========  ==========  ============  ==========
tt         7.78        7.80          7.77
slow_cold  8.65        8.65          8.62
slow_hot   5.73        5.75          5.68
fast_hot   5.68        5.66          5.52
=========  ==========  ============  ==========

No whole-circuit sweep of every code was run on this design. The sweep of
the earlier design (its datasheet at commit 5421660) kept the same code as
its model.

The model's supply current at the trimmed code is 14.4, 10.3, 13.2 and 19.4
mA, and its offset, which carries no mismatch, is under 0.34 mV (run A).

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
   A, and the crosses are the whole circuit (extracted) at three single-tone
   levels, from run B.

.. figure:: figures/trade.png

   Input P1dB (model) against the DSB noise figure (estimate) at each corner
   for collector de-Q resistors of 100, 110, 120 and 130 ohm, from
   doc/design_points.csv (run E, and the clean-clone sign-off run of commit
   9983e08 for 100 ohm).
   The open circles mark the kept design, and the dashed lines the two
   stretch limits.

The model's input P1dB at tt is -14.1 dBm (run A), against -21.3 dBm for
the design before the redesign (model, its sign-off run at commit 97cf6aa).

8. Layout
=========

The mixer core and the IF buffer are drawn by layout/mixer_core.tcl and
layout/if_buffer.tcl from the kit's generators. Both give zero DRC errors,
an LVS match and a capacitance-only extraction in their own configurations
(signoff/mixer_core.toml and signoff/if_buffer.toml). The pictures are
generated from the layouts by layout/picture.py.

The sizes and wiring capacitances below come from the layouts and
signoff's extraction in run A. The wiring capacitance is the sum of every
extracted capacitor of the block.

==========  ============  ===========  ==========================
Block       Size (um)     Area (um2)   Wiring capacitance (fF)
==========  ============  ===========  ==========================
mixer_core  100.0 x 79.6  7953         189
if_buffer   99.1 x 63.6   6301         611
==========  ============  ===========  ==========================

.. figure:: figures/mixer_core.png

   Mixer core. The eight switches form a 2 x 4 array with a dummy at each
   row end, with the I quad at the corners and the Q quad in the middle, so
   each LO phase is a diagonal pair through the array's centre.

.. figure:: figures/if_buffer.png

   IF buffer. The pair is split into halves in the order P N N P with a
   dummy at each end. The split tails sit left and right of the axis in the
   row above, the loads below the pair, and the level loop (threshold
   reference, replica and error amplifier) in a row above the tails.


9. Runs
=======

The runs that made the figures of this datasheet are listed below.

=====  ==========================================================================
Run    Command
=====  ==========================================================================
A      `time bash .ci/run` (`make check`) with an empty HOME on a clean clone of
       commit 52b9e1d, 2026-12-21, the sign-off of every configuration in signoff/
B      `make compression` (the sweep bench at the trimmed code of each corner,
       single tones of -40, -20 and -15 dBm), 2026-12-21, on commit 08338a2
C      `make lo_drive` (the sweep bench at -3, 0 and +3 dBm of LO at tt and
       slow_cold, and +3 dBm at fast_hot), 2026-12-21, on commit 08338a2
D      `signoff sim signoff/rakora.toml overdrive --corner fast_hot --at code=6
       --at abig=0.1260,0.1414,0.1587,0.1781,0.2515,0.4472`, 2026-12-21, on
       commit 08338a2
E      `signoff sim signoff/rakora.toml conv`, `noise` and `sparam` at each
       corner, 2026-12-21, on copies of commit 052eacb whose only change is
       the length of the pre-amplifier's de-Q rppd (3.12, 3.43 and 3.73 um for
       110, 120 and 130 ohm); the 120 ohm copy holds the circuit of commit
       08338a2
=====  ==========================================================================

Runs B, C and D were made in a working tree at commit 08338a2, whose circuit
and benches are unchanged at the commit of run A.
