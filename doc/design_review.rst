.. ---------------------------------------------------------------------------
.. design_review.rst    Rakora design review findings and their cover
.. ---------------------------------------------------------------------------

=====================
Rakora design review
=====================

1. Plan review
==============

The plan in the Rakora Architecture was reviewed before any circuit was
drawn. Each finding below was shown with a worked case at its worst corner.
The fix is now part of the design, and the last column names the bench and
figure that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A 3 mA LO tail into a 633 ohm tank asks for 1.2 V a side, so the pair
       clips and the off device sees 1.6 to 2.0 V of Vds and Vdg at
       fast_hot against the project's 1.5 V (the kit model's limit is
       1.6 V).
     - serious
     - Tail 1.5 mA at tt (PTAT), tank de-Q'd to about 480 ohm, swing set by
       (2/pi) I Rp.
     - conv and idle print lo_gate_v, lo_vds_peak_v and lo_vdg_peak_v at
       every corner.
   * - DR2
     - With the LO on the mixer is a light load, so an undamped collector
       tank gives over 30 dB, a Miller capacitance above Cpi, and an S11 and
       mu that depend on the mixer.
     - serious
     - Collector de-Q'd with a 67 ohm rppd (14 dB at tt), 10.5 fF
       neutralisation cap_cmim, S11 measured with the LO running.
     - sparam.s11_db (transient reflection, LO on), sparam.mu_min, and
       sparam.s11_lo_off_db for comparison.
   * - DR3
     - A constant-gm bias moves the pre-amplifier current by 3 to 4 times
       over the corners, which detunes the input match to about -4 dB at
       slow_cold. Self-heating adds about 27 K in the pair.
     - serious
     - Weak-inversion beta multiplier (I = n UT ln(K)/R), emitter ballast
       rppd in the pair and the reference diode.
     - sparam.s11_db and startup.iref_error_pct at every corner.
   * - DR4
     - A dead code 0 gives a NaN gain that a naive maximum picks, and codes
       0 and 15 have only one neighbour.
     - serious
     - VG spans 0.125 to 0.59 of VDD. The pick fails on a missing or
       non-finite gain and on a best code at 0 or 15.
     - Tests pick_rejects_nan, pick_rejects_missing_code,
       pick_rejects_code_0, pick_rejects_code_15 and the two-maxima cases in
       both orders.
   * - DR5
     - The first CPU budget was summed wrongly and a conv run per code put
       CI past its time limit.
     - serious
     - One 15 ns two-tone run gives the gain at 100 and 300 MHz together.
     - The README records the CI wall time and the longest bench.
   * - DR6
     - A constant-gm current raises the IF output level to 0.22 V at
       fast_hot, which pushes the PMOS pair towards triode.
     - minor
     - PTAT tail into rppd loads, so the level tracks UT.
     - benches/if_buffer_block.sp prints if_level_v at every corner.
   * - DR7
     - The offset budget left out 2LO self-mixing at the RF nodes.
     - minor
     - Both parts kept in the offset budget.
     - idle.offset_mv and idle.p2lo_dbm over 20 samples, and
       idle.col2lo_mv.
   * - DR8
     - The mixer output pole was placed above 1.5 GHz, but a 1 kohm source
       into 185 fF puts it near 0.85 GHz.
     - minor
     - Budget corrected.
     - conv.gain300_rel_db at every corner.
   * - DR9
     - Biasing the switches at threshold was said to stop the subharmonic
       commutation.
     - not taken
     - The quads are in series, so a path conducts only while its I and Q
       switches both conduct, and half-cycle conduction is the optimum
       (Kodkani and Larson, Sections II-A and II-C).
     - conv.gain_db at the stored code.

2. Second plan review
=====================

A second reading of the plan and the specification found three more cases.
Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR10
     - The plan trims again at each corner's own supply and temperature. The
       part stores one code at test, and VG is a fraction of VDD while the
       threshold follows temperature, so a code stored at 1.2 V and 27 C
       biases a cold part at 1.08 V about 75 mV low. Rows passed at a
       re-trimmed code are never simulated at the code that the part uses.
     - serious
     - The rows are held at the code that the trim routine keeps at each
       corner, as the specification asks, and conv also simulates every
       corner at the code stored from tt at 1.2 V and 27 C, held by the
       project's row gain_stored at -3 dB. The gate bias now tracks the
       threshold (DR13), so the two codes lie within two of each other.
     - conv.gain_stored_db at every corner (7.72 dB at slow_cold, the
       worst), with trim/typical_code.sp. In the first circuit the stored
       code 10 gave -1.68 dB at slow_cold.
   * - DR11
     - The beta multiplier has a stable state near zero current. A
       start-up figure taken against the end of the same ramp reads near 0 %
       when the core never starts.
     - serious
     - The settled value comes from a separate copy held in the conducting
       state by .nodeset, the error is a magnitude, and the current must lie
       within 15 % of n UT ln(K)/R.
     - startup.iref_error_pct (row startup) and startup.iref_band_pct (row
       startup_band). With the start-up kick device removed, the core stays
       at 0.5 nA at slow_cold and both figures read near 100 %.
   * - DR12
     - The neutralisation caps add to Cmu for common-mode signals, and the
       pair has no tail, so a user's balun with a poor common-mode
       termination can make the pair oscillate while the differential mu
       passes.
     - serious
     - mu is computed for the differential and the common-mode two-port
       from 1 to 100 GHz, and sparam.mu_min is the smaller.
     - sparam.mu_min (row stability) and sparam.mu_cm_min (row
       stability_common_mode).

3. Review of the first circuit
==============================

The first circuit was simulated at every corner on its schematic, and the
two budgets that it showed wrong were changed in the plan, which was then
reviewed again with the measured figures. Each finding below is covered by
the bench and figure named in the last column. Every figure quoted comes
from the drawn and extracted mixer core and IF buffer, with the other
blocks on their schematics, in the `signoff sim` runs of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR13
     - The gate bias was a fraction of VDD while the best bias follows the
       switch threshold. The best code moved from 10 at tt to 6 or lower
       at fast_hot and 14 or higher at slow_cold, and slow_cold gave
       -1.68 dB at the stored code 10.
     - serious
     - The bias reference gained a PTAT output (IDAC, 30.6 uA at tt) that
       runs down a string of 715 ohm rppd units into a diode-connected
       replica of 46 of the switch's own fingers, so VG is the replica
       voltage plus the code times a step of 15.3 to 29.4 mV.
     - `make trim` and `make sweep` (conv at each corner over the codes):
       best codes 7, 9, 7 and 6 at tt, slow_cold, slow_hot and fast_hot.
       At the stored code 7 each corner lies within 0.26 dB of its own
       best, and slow_cold gives 7.72 dB.
   * - DR14
     - The IF buffer gave +0.45 dB at tt and -0.17 dB at slow_cold into
       the load against +3 dB, because the load's 1 kohm a side is in
       parallel with R_L.
     - serious
     - 0.5 mA a side into 200 ohm rppd loads, a 300 um pair at 0.13 um
       and a 20:1 tail mirror.
     - Row if_buffer_gain of the IF buffer's own configuration, at least
       2 dB on the extracted block (2.87 dB at fast_hot, the worst
       corner), its block bench's IF node figure (471 fF at most), and
       conv.gain300_rel_db (-0.67 dB at worst).
   * - DR15
     - A string that divides VDD from the replica up puts code 8 about
       three codes below threshold at slow_hot, because its step falls
       while the replica's distance to threshold grows.
     - serious
     - Only the PTAT-current string was built, so both terms scale with
       temperature and VDD enters only through the IDAC mirror.
     - The sweep at slow_hot: best code 7, the same as tt.
   * - DR16
     - conv with four whole-circuit transients a corner and block runs of
       up to 140 s would take CI to 30 minutes or more on 8 cores, and the
       model-moving fault would double it.
     - serious
     - conv runs three whole-circuit transients a corner, and a fourth
       only where the stored code is not the trimmed code or a neighbour.
       Each block run for the model takes at most 23 s alone. The
       model-moving fault is aimed at the model bench, which makes the
       block runs, the fit and the trim with no whole-circuit transient.
     - The README records the CI wall time, the CPU time and the time of
       each conv and model run.
   * - DR17
     - A replica with narrower fingers than the switches drifts about
       10 mV over process; the LO's start-up charge pulls VG on its
       decoupling cap, which a weak string restores only after
       microseconds; a best code of 1 or 14 leaves no room for
       temperature.
     - minor
     - The replica uses the switch's 2 um fingers at 0.13 um. The
       selection gates were widened to 8 um and 16 um, which holds the
       VG source resistance under 53 kohm at slow_cold. The trim routine
       fails on a best code below 3 or above 12.
     - conv.vg_v and idle.vg_v, within 1 mV of the DC value from
       dac_block at the best code of every corner; the trim routine's
       tests of best codes 0, 2, 13 and 15, and the row trim_code.

4. Review of the drawn and trimmed design
=========================================

The drawn and trimmed design was simulated at every corner, in its sign-off
run and in whole-circuit runs at single RF levels, LO levels and a crossing.
The plan's sections on the stretch rows, the CI time and the drawing of the
other four blocks were then reviewed against those figures. Cases marked
"not built yet" belong to later work and stand in signoff/pending, under
their own id, until that work lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - With the noise figure estimated from a fixed 1 kohm mixer source,
       a 12 dB noise figure at slow_hot needs about 11.9 dB of
       pre-amplifier gain, which puts 0.31 V peak differential on the
       collectors at -15 dBm. The stage compressions then add to 1.0 to
       1.1 dB, so P1dB sits at -15 dBm with no margin.
     - serious
     - Fixed. The noise bench injects a small current at the IF nodes of
       the running whole circuit and takes the mixer's output resistance,
       190 to 255 ohm a side, for the estimate in place of 1 kohm. The
       pre-amplifier was brought to 11.85 to 12.69 dB at every corner by a
       120 ohm collector de-Q, chosen from four design points of P1dB
       against NF (datasheet section 5.8), the LO swing to near 0.6 V and
       the IF buffer's range to 0.27 V, so the stages compress by 0.69 to
       0.93 dB in sum at -15 dBm.
     - noise.mixer_rout_ohm and the noise_figure row (11.47 dB at
       slow_hot, met, run A of the datasheet);
       `make compression` at every corner; the p1db row (-13.77 to -14.31
       dBm, model).
   * - DR19
     - An IF output level I R_L that follows absolute temperature cannot
       give a 0.25 V 1 dB point at slow_cold. Held 0.1 V under the PMOS
       threshold at fast_hot, it falls to 0.12 V at slow_cold, where a fully
       steered tail gives 0.195 V.
     - serious
     - Fixed. A loop in the IF buffer holds the output level of a
       replica at half the Vsg of a weak-inversion PMOS diode with its gate
       at VSS, so the level follows the PMOS threshold (0.249 V at slow_cold, 0.226 V at
       fast_hot), and an rppd between split tails degenerates the pair.
     - The IF buffer's configuration: if_buffer_compression (at least
       0.25 V, 0.274 V at fast_hot the least), if_buffer_gain (-1 to
       +1 dB), if_buffer_level_loop (at least 45 degrees), with the
       saturation margins in the same runs.
   * - DR20
     - The LO pair's stress limit bounds the drain swing near 0.7 V at
       +3 dBm of LO, and a PTAT swing gives only 0.35 to 0.38 V at the
       switch gates at slow_cold. +3 dBm of LO at fast_hot already gives
       1.52 V of peak Vds.
     - serious
     - Fixed. A second reference core with an rsil resistor feeds the LO
       buffers a current that is flat over temperature, and a wider,
       neutralised pair with a tail that follows the supply gives near
       0.6 V at the gates. The pair still does not limit
       (doc/notes/lo_buffer-no-limiting.md). The peak Vds is higher cold
       at 1.32 V than at fast_hot: past the project's 1.5 V at 0 dBm of
       LO, past the kit model's 1.6 V at +3 dBm. At the crossing of slow transistors with
       bcs passives it reaches 1.557 V at +3 dBm. Both stand in
       signoff/pending.
     - The rows lo_stress_vds and lo_stress_vdg (1.471 and 1.105 V at
       fast_hot and +3 dBm); `make lo_drive`; the startup_flat row.
   * - DR21
     - A wire of 20 um in the base or emitter path adds about 20 pH, a
       quarter of the 0.08 nH degeneration, so the worst S11 point
       (-10.4 dB at slow_hot) would reach -9.7 dB with one such wire and
       -8.7 dB with two.
     - serious
     - The S11 margin was raised before drawing, to -12.3 dB at the worst
       corner. Every wire in the base and emitter paths is to be counted at
       both coil ends, and sparam run with the estimates at 0.5 and 1.5
       times, when the pre-amplifier is drawn. Not built yet.
     - The s11 row on the schematic pre-amplifier; sparam on the
       extracted pre-amplifier with the wire estimates, when built.
   * - DR22
     - CI took 360 CPU minutes on one machine, 180 of them in 240 model
       block runs: 20 a corner in the model bench, the same 20 in conv,
       and 20 more in the code-order fault's rerun. Fewer runs a corner
       with the fault still on the model bench stay near 216 CPU minutes,
       and the four drawn blocks to come were not counted.
     - serious
     - Fixed. conv alone fits the model, from five front runs at codes
       0, 4, 8, 12 and 15 with the gain, pole, offset and current of the
       codes between them taken from a spline in the gate bias, and the
       gate bias of every code from the DC run, which the DAC's own bench
       also makes. The code-order fault is aimed at the step of the
       model's gate bias law on that bench, whose rerun is one DC run.
       The whole-circuit and idle runs were shortened under an LO drive
       that rises over 0.5 ns. The clean-clone runs then took 18 to 22
       minutes and 126 to 149 CPU minutes, at most 195 with 20 % of
       margin and four more drawn blocks counted in.
     - The README's CI wall and CPU time and the time of each
       configuration, from the clean-clone run; the rows gate_step and
       trim_code.
   * - DR23
     - The +3 dBm stress check named only peak Vds, but at the off
       device's drain peak Vdg exceeds Vds by 2 A_g - V_GS, about 0.14 V
       with a matched input.
     - minor
     - Fixed. Both peaks are held at +3 dBm at fast_hot from the LO
       source's 100 ohm, on the LO buffer's bench into the mixer core and
       fed from the bias block.
     - The rows lo_stress_vds and lo_stress_vdg.
   * - DR24
     - Compression read between -20 and -15 dBm alone reads 2.5 dB at tt
       against 4.0 dB referred to the small tone.
     - minor
     - Fixed. Each stage's compression is referred to a -40 dBm tone at
       the same corner and code, from the collectors and IF nodes of the
       same whole-circuit runs.
     - `make compression` (benches/whole.sp and blocks::stage_figures,
       with its known-answer tests).
   * - DR25
     - The noise estimate was said to leave out the IF buffer's own noise.
     - wrong
     - None needed. The noise bench takes the IF buffer's .noise from the
       mixer's simulated output resistance (s_if in benches/noise.sp).
     - noise.nf_dsb_db at every corner.


5. Review of the second-order and mismatch plan
===============================================

Whole-circuit runs of the design before the stretch-row work, with two tones
of -30 dBm and eight mismatch samples at tt, gave IM2 from -49 to -71 dBc
and a gain sigma of 0.64 dB, almost all of it in the pre-amplifier. The
plan's section on second-order products and the spread over mismatch was
then reviewed against those figures. Cases marked "not built yet" stand in
signoff/pending under their own id until their part lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR34
     - A budget that puts the whole product on the mixer's common mode
       leaves out the IF buffer's own product. An offset of about 1 mV at
       the worst of 20 samples and 33 mV at its input make -52 to -61 dBc
       in an undegenerated pair, and its tail node moves at the beat and
       couples back to the IF nodes through Cgs.
     - serious
     - Not built yet. Three terms (the common mode times its conversion,
       the mixer's own product and the IF buffer's own product) are each
       held at -75 dBc or under at the worst of 20 samples, the buffer's by
       degeneration of gm Rs of 3 or more, with its noise counted.
     - The IF buffer's block bench over 20 samples with two differential
       tones and a common-mode tone, when built.
   * - DR35
     - A common-mode loop cannot hold the IF nodes at 0 V: an NMOS to VSS
       has no Vds, and a PMOS source of 10 uA puts 0.2 V on every switch
       terminal through the 20 kohm returns, 7 to 13 DAC steps off the
       replica.
     - serious
     - Not built yet. The common mode is held from the RF side by a return
       that shorts the beat frequencies and is open at 24 GHz, which the
       IF differential does not see because the series quads' mixing
       function has no DC term.
     - The IF nodes' common-mode impedance on the whole circuit with the
       LO running; S11 and the 2LO leakage after the retune, when built.
   * - DR36
     - Mirror width and Nx cannot move the gain spread, because the kit
       draws the HBT's area mismatch once for each instance. A one-instance
       reference and pair give about 8 % of current, 0.7 dB, and ballast
       large enough to help breaks the mirror's headroom or the match.
     - serious
     - Not built yet. The reference and each side of the pair are built
       from at least 8 separate Nx=1 instances, for a pre-amplifier share
       of at most 0.25 dB sigma.
     - The pre-amplifier's block bench over 20 samples, when built.
   * - DR37
     - A 0.15 dB share per core leaves the I/Q pair's gain difference near
       0.45 dB at the worst of 20 samples, past its 0.3 dB balance.
     - serious
     - Not built yet. Each core's own share, its LO buffers included, is
       held at 0.10 dB sigma.
     - A bench of one core with its LO buffers over 20 samples, when the
       I/Q pair is built.
   * - DR38
     - Tones 50 MHz apart put IM2 and IM3 on one bin, a window that is not
       coherent leaks far more than the product, and the IF nodes' common
       mode settles over about 10 ns, so the bench could not resolve
       -70 dBc.
     - serious
     - Fixed. The bench (benches/iip2.sp) puts tones at 100 and 250 MHz
       and every product two 25 MHz bins or more apart in a 40 ns Hann
       window after 40 ns. The symmetric schematic view reads -95.9 dBc.
       One IF return halved reads -59.3 dBc, and one return 1 % high
       -92.6 dBc, at the floor; a first-order estimate from the 400 MHz
       output resistance gives -71 dBc for the halved return, which stands
       in signoff/pending.
     - The known-answer runs (tests/cases/iip2_known.toml, schematic view)
       and the floor run, recorded in doc/notes/iip2-measurements.md.
   * - DR39
     - Block benches fed from ideal sources miss the IF nodes' common-mode
       impedance, which three blocks set, and 5 samples read about 3 dB
       better than the worst of 20.
     - minor
     - Not built yet. The common-mode impedance is taken on the whole
       circuit, and each short bench runs 20 samples.
     - The rows on the short benches, when built.
   * - DR40
     - A figure for the resistance that the signal sees at the IF nodes
       disagreed with the two-path estimate of the plan.
     - minor
     - Fixed. The noise bench's simulated mixer output resistance is the
       one figure.
     - noise.mixer_rout_ohm.
   * - DR41
     - The stretch-row work changes the pre-amplifier's gain, the LO swing
       and the IF buffer, and the input-referred IIP2 moves one for one with
       the pre-amplifier's gain.
     - minor
     - Not built yet. The budget is taken on the design that the stretch
       rows left, and the bench takes the tone level as its parameter arf,
       but only the nominal run at tt at -30 dBm a tone (-72.5 dBc) has
       finished; the others stopped at signoff's time-out on a loaded
       machine.
     - `make iip2` and the bench at -36 dBm, when run.
