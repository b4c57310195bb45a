# Rakora

Rakora is a 24 GHz zero-IF downconverter hard macro for automotive FMCW radar receivers on IHP SG13G2. A pseudo-differential npn13G2 pre-amplifier drives a passive double-balanced subharmonic mixer of eight sg13_lv NMOS switches. Two LO buffers drive the switch gates with four phases at 12 GHz, so the mixer converts at twice the LO frequency and the LO sits away from the RF band. A PMOS IF buffer drives the 2 kohm differential load, a 4-bit resistor-string DAC sets the switch gate bias, and a PTAT reference biases every block. The macro runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 105 C and has no clock or on-chip logic.

Every block is a hand-written SPICE subcircuit on the kit's devices (spice/). The coils are the only lumped models (models/coil.sp), with a Q of 15 at 24 GHz and 12 at 12 GHz.

## 1. Block diagram

```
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

  bias: IPRE to preamp, ILOI and ILOQ to the LO buffers, IIF to if_buffer
```

The two switch quads are in series (Kodkani and Larson, Section II-A). A path from RF to IF conducts only while its I and Q switches both conduct, so the mixing function is a square wave at twice the LO frequency.

## 2. Results

Every figure below comes from the `signoff run signoff/rakora.toml` inside one CI run (`bash .ci/run` in a clean clone with an empty HOME) on 2026-12-20. All are on the schematic view, because no block is drawn yet, at the stored code 10. The offset and leakage rows are the worst of 20 fixed-seed mismatch samples at tt. The verdict of that run is SIGNOFF OPEN: every binding row is met except model_gain, whose model is not built.

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| gain_typical | conv.gain_db | at least 0 dB at tt | 6.11 | | | | met |
| gain | conv.gain_db | at least -3 dB | 6.11 | -1.68 | 1.84 | 4.22 | met |
| gain_300mhz | conv.gain300_rel_db | at least -3 dB | -0.41 | 1.46 | -0.27 | -0.32 | met |
| model_gain | conv.model_error_db | at most 1 dB | | | | | not built (no model) |
| p1db (stretch) | conv.model_p1db_dbm | at least -15 dBm | | | | | not built (no model) |
| s11 | sparam.s11_db | at most -10 dB | -15.4 | -11.7 | -10.4 | -12.6 | met |
| stability | sparam.mu_min | at least 1 | 1.168 | 1.168 | 1.169 | 1.167 | met |
| noise_figure (stretch) | noise.nf_dsb_db, estimate | at most 12 dB | 12.5 | 18.6 | 16.5 | 14.6 | unmet |
| offset | idle.offset_mv | at most 15 mV, 20 samples | 5.30 | | | | met |
| lo2_leakage | idle.p2lo_dbm | at most -40 dBm, 20 samples | -89.3 | | | | met |
| supply_power | idle.supply_mw | at most 48 mW | 13.5 | | | | met |
| startup | startup.iref_error_pct | at most 5 % | 0.00 | 0.00 | 0.00 | 0.00 | met |
| startup_band (own) | startup.iref_band_pct | -15 to 15 % | -0.8 | -6.5 | -4.5 | 3.4 | met |
| stability_common_mode (own) | sparam.mu_cm_min | at least 1 | 1.168 | 1.168 | 1.169 | 1.167 | met |

The specification asks for the gain, gain_300mhz, offset and lo2_leakage rows on the extracted core, so until the mixer core and IF buffer are drawn these figures hold for the schematic only. The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the IF chain's noise from .noise to the pre-amplifier's own noise factor from .noise, through the mixer gain from a short transient. At slow_cold the stored code leaves the mixer 7 dB below its tt gain, which sets the worst noise figure.

The same run printed these design figures, which have no row.

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| LO swing at the switch gates, conv.lo_gate_v (V) | 0.39 | 0.31 | 0.41 | 0.42 |
| peak Vds of the LO pair, conv.lo_vds_peak_v (V) | 1.31 | 1.16 | 1.22 | 1.40 |
| peak Vdg of the LO pair, conv.lo_vdg_peak_v (V) | 0.53 | 0.37 | 0.40 | 0.65 |
| S11 with the LO off, sparam.s11_lo_off_db (dB) | -14.9 | -12.2 | -10.8 | -12.2 |
| pre-amplifier noise figure, noise.nf_pre_db (dB) | 3.0 | 2.8 | 4.2 | 3.3 |
| 2LO at the collectors, idle.col2lo_mv, worst of 20 samples (mV) | 0.78 | | | |

The stored code was chosen by `make -j8 trim`, a whole-circuit sweep at tt on the schematic. The gain at each code is listed below (dB).

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain | -8.50 | -7.95 | -7.43 | -5.97 | -3.32 | -0.23 | 2.42 | 4.32 | 5.49 | 6.04 | 6.11 | 5.79 | 5.14 | 4.21 | 3.02 | 1.57 |

That CI run took 403 s of wall time on 8 cores, nearly all of it in the sign-off run. Its longest bench run was conv at fast_hot, about 205 s, against a budget of 15 minutes.

## 3. Ports

The macro's ports are listed below.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| RFP, RFN | input | RF, 100 ohm differential, AC-coupled inside |
| LOIP, LOIN | input | LO 0 and 180 degrees, 12 GHz, 0 dBm from 100 ohm differential |
| LOQP, LOQN | input | LO 90 and 270 degrees, as LOI |
| IFP, IFN | output | IF into 2 kohm differential with 0.3 pF on each side |
| CODE3..CODE0 | input | switch gate bias code, CMOS levels, CODE3 is the MSB; VG = (4 + code) VDD / 32 |

## 4. Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Debian packages that it uses and are missing (tcl, make, ngspice).

| command | what it does |
|---|---|
| `bash .ci/run gain` | the main job: simulates the whole circuit at tt and the stored code, and prints conv.gain_db |
| `bash .ci/run` | the test command, `make check` |

A single bench runs at one corner in plain ngspice with `make bench BENCH=preamp_block CORNER=slow_cold`. The block benches (preamp_block, lo_buffer_block, mixer_block, if_buffer_block, dac_block, bias_block) are not part of the sign-off run.

`make check` runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs the project's own tests (`tclsh tests/run.tcl`). It fails on SIGNOFF FAIL, SIGNOFF ERROR or a failed test, and its last line counts the project's tests as 'N passed, N failed'.

The stored gate bias code in trim/typical_code.sp is generated by `make -j8 trim`, which simulates the whole circuit at tt for each of the 16 codes (about 9 minutes on 8 cores) and keeps the code of highest gain. The pick fails on a missing or non-finite gain and on a best code at 0 or 15.

## 5. Sign-off

The machine's `signoff` command is a tool that this project needs, and only SIGNOFF PASS is signed off. signoff/rakora.toml includes the locked limits (signoff/rakora.limits.toml, copied unchanged) and lists the six leaf blocks. Every row that is not met, and every part of the specification that is not built yet, stands in signoff/pending with its reason, so a run ends SIGNOFF OPEN until they are closed.

signoff's schematic reader does not look in the [spice] include list for the coil subcircuits that a block uses, so spice/preamp.sp and spice/lo_buffer.sp read models/coil.sp themselves as well.

## 6. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and rakora_top.sp, which joins them |
| models/ | coil.sp, the lumped coils |
| benches/ | the sign-off decks (conv, sparam, idle, startup, noise), block benches, and the ngspice scripts tone_phasor, port_gamma and preamp_mu |
| trim/ | the stored code, its sweep and its pick |
| signoff/ | rakora.toml, the locked limits, pending |
| tests/ | the project's own tests and their cases |
| doc/ | design_review.rst and notes/ (design failures) |
