# Rakora

Rakora is a 24 GHz zero-IF downconverter hard macro for automotive FMCW radar receivers on IHP SG13G2. A pseudo-differential npn13G2 pre-amplifier drives a passive double-balanced subharmonic mixer of eight sg13_lv NMOS switches. Two LO buffers drive the switch gates with four phases at 12 GHz, so the mixer converts at twice the LO frequency and the LO sits away from the RF band. A PMOS IF buffer drives the 2 kohm differential load. A 4-bit DAC sets the switch gate bias as a replica of the switch threshold plus a PTAT step per code, and a PTAT reference biases every block. The macro runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 105 C and has no clock or on-chip logic.

Every block is a hand-written SPICE subcircuit on the kit's devices (spice/). The mixer core and the IF buffer are also drawn in Magic from the kit's generators (layout/), and every whole-circuit figure simulates them from their extracted layout. The coils are the only lumped models (models/coil.sp), with a Q of 15 at 24 GHz and 12 at 12 GHz.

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
                     ^ IDAC
  bias: IPRE to preamp, ILOI and ILOQ to the LO buffers, IIF to if_buffer, IDAC to bias_dac
```

The two switch quads are in series (Kodkani and Larson, Section II-A). A path from RF to IF conducts only while its I and Q switches both conduct, so the mixing function is a square wave at twice the LO frequency.

The gate bias VG is the voltage of a diode-connected replica built from 46 of the switch's own 2 um fingers, plus the code times a step of IDAC through a 715 ohm rppd unit. Both terms follow temperature and the replica follows process, so the code of highest gain stays near mid-range at every corner.

## 2. Results

### 2.1 Specification rows

Every figure in the table below comes from `make check`, the command that `bash .ci/run` calls, run on 2026-12-21 at commit b66a6b1 (`signoff run` on each configuration in signoff/). The rows are held at the stored code 7. The view names what was simulated: "extracted" is the whole circuit with the mixer core and IF buffer from their extracted layouts and the other blocks from their schematics. The offset and leakage rows are the worst of 20 fixed-seed mismatch samples at tt. The verdict of signoff/rakora.toml in that run is SIGNOFF OPEN, with every binding row met except model_gain, whose model is not built. signoff/if_buffer.toml gives SIGNOFF PASS in that run. signoff/mixer_core.toml stopped there with SIGNOFF ERROR, because its row had lost the statement that the core has no supply pin, and gives SIGNOFF PASS with it restored (`signoff run signoff/mixer_core.toml` on 2026-12-21, as committed in af04a3e).

| row | figure | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|
| gain_typical | conv.gain_db | at least 0 dB at tt | extracted | 10.58 | | | | met |
| gain | conv.gain_db | at least -3 dB | extracted | 10.58 | 7.72 | 7.21 | 10.65 | met |
| gain_300mhz | conv.gain300_rel_db | at least -3 dB | extracted | -0.56 | -0.59 | -0.60 | -0.47 | met |
| model_gain | conv.model_error_db | at most 1 dB | model | | | | | not built (no model) |
| p1db (stretch) | conv.model_p1db_dbm | at least -15 dBm | model | | | | | not built (no model) |
| s11 | sparam.s11_db | at most -10 dB | extracted, LO on | -15.5 | -11.7 | -10.4 | -12.7 | met |
| stability | sparam.mu_min | at least 1 | schematic pre-amplifier | 1.179 | 1.179 | 1.179 | 1.178 | met |
| noise_figure (stretch) | noise.nf_dsb_db | at most 12 dB | estimate | 9.3 | 10.4 | 12.1 | 10.0 | unmet at slow_hot |
| offset | idle.offset_mv | at most 15 mV, 20 samples | extracted | 3.18 | | | | met |
| lo2_leakage | idle.p2lo_dbm | at most -40 dBm, 20 samples | extracted | -93.5 | | | | met |
| supply_power | idle.supply_mw | at most 48 mW | extracted | 14.2 | | | | met |
| startup | startup.iref_error_pct | at most 5 % | schematic bias | 0.00 | 0.00 | 0.00 | 0.00 | met |
| startup_band (own) | startup.iref_band_pct | -15 to 15 % | schematic bias | -0.8 | -6.5 | -4.5 | 3.4 | met |
| stability_common_mode (own) | sparam.mu_cm_min | at least 1 | schematic pre-amplifier | 1.179 | 1.179 | 1.179 | 1.178 | met |
| offset_sigma (own) | idle.offset_signed_mv, sigma | at most 5 mV, 20 samples | extracted | 1.24 | | | | met |
| mixer_core_gain (own) | mixer_core_block.gain_db | at least -9 dB | extracted mixer core | -7.11 | -7.76 | -6.87 | -7.15 | met |
| if_buffer_gain (own) | if_buffer_block.if_gain_db | at least 2 dB | extracted IF buffer | 2.94 | 3.12 | 3.12 | 2.87 | met |

The last two rows belong to the drawn blocks' own configurations and are measured on each block alone, with stand-ins for its neighbours. The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the IF chain's noise from .noise to the pre-amplifier's own noise factor from .noise, through the mixer gain from a short transient. At slow_hot the pre-amplifier's own noise figure is 4.1 dB, against 2.9 dB at tt, which sets the miss.

The specification asks for the gain, gain_300mhz, offset and lo2_leakage rows on the extracted core. The same rows on the schematic core, run with `signoff sim signoff/rakora.toml conv idle --corner tt,slow_cold,slow_hot,fast_hot --schematic` on 2026-12-21 at the same commit, are set beside the extracted figures below. The schematic core carries no wire loads, while the LO buffer is tuned to the drawn core, so the schematic's LO swing is 15 % lower.

| row | view | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| gain (dB) | extracted | 10.58 | 7.72 | 7.21 | 10.65 |
| gain (dB) | schematic | 10.34 | 7.06 | 7.13 | 10.50 |
| gain_300mhz (dB) | extracted | -0.56 | -0.59 | -0.60 | -0.47 |
| gain_300mhz (dB) | schematic | -0.44 | -0.29 | -0.52 | -0.40 |
| offset, worst of 20 (mV) | extracted | 3.18 | | | |
| offset, worst of 20 (mV) | schematic | 5.89 | | | |
| lo2_leakage, worst of 20 (dBm) | extracted | -93.5 | | | |
| lo2_leakage, worst of 20 (dBm) | schematic | -83.6 | | | |

### 2.2 Design figures

The `make check` run also printed the design figures below, which have no row (extracted view, stored code 7).

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| LO swing at the switch gates, conv.lo_gate_v (V) | 0.40 | 0.32 | 0.42 | 0.43 |
| peak Vds of the LO pair, conv.lo_vds_peak_v (V) | 1.33 | 1.17 | 1.24 | 1.41 |
| peak Vdg of the LO pair, conv.lo_vdg_peak_v (V) | 0.91 | 0.76 | 0.81 | 1.00 |
| mean gate bias over the window, conv.vg_v (V) | 0.523 | 0.572 | 0.542 | 0.472 |
| S11 with the LO off, sparam.s11_lo_off_db (dB) | -15.0 | -12.2 | -10.8 | -12.3 |
| pre-amplifier noise figure, noise.nf_pre_db (dB) | 2.9 | 2.7 | 4.1 | 3.2 |

### 2.3 Code sweeps

The stored code in trim/typical_code.sp was chosen by `make trim`, which simulates the whole circuit at tt for each of the 16 codes and keeps the code of highest gain. The other corners were swept with `make sweep CORNER=... CODES=...`, and each best code has a lower code on either side. Every figure below is conv.gain_db on the extracted view, from those runs on 2026-12-20 and 2026-12-21 at the circuit of commit b66a6b1.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.26 | 7.51 | 8.53 | 9.32 | 9.90 | 10.30 | 10.52 | **10.58** | 10.51 | 10.30 | 9.97 | 9.54 | 8.99 | 8.35 | 7.62 | 6.79 |
| slow_cold | | | | | | | | 7.72 | 7.91 | **7.98** | 7.94 | 7.81 | | | | |
| slow_hot | | | | | | 6.83 | 7.11 | **7.21** | 7.15 | 6.93 | | | | | | |
| fast_hot | | | | | 10.54 | 10.80 | **10.83** | 10.65 | 10.27 | | | | | | | |

The best codes are 7, 9, 7 and 6, all within 2 of the tt best and at least 3 from either end. At the stored code every corner lies within 0.26 dB of its own best. The first circuit, whose gate bias was a fraction of VDD, gave -1.68 dB at slow_cold at its stored code, against 7.72 dB now.

### 2.4 Crossings

Each block's shortest bench was run once by `make crossings` at slow_cold, at ss with bcs passives and HBT, at ff with wcs, and at fast_hot with a 1.08 V supply. No block stopped working and none missed a row or budget of its own. The figures are in doc/crossings.rst.

### 2.5 Mismatch

`make mismatch` runs idle with 100 fixed-seed samples at tt on the extracted view. CI runs the first 20 of the same samples. The figures of that run on 2026-12-21, at the circuit of commit b66a6b1, are listed below.

| figure | 100 samples | limit |
|---|---|---|
| worst output offset, idle.offset_mv (mV) | 3.18 (sample 14) | at most 15 |
| worst 2LO leakage, idle.p2lo_dbm (dBm) | -92.4 (sample 72) | at most -40 |
| sigma of the signed offset, idle.offset_signed_mv (mV) | 1.05 | at most 5 (own row) |
| worst differential 2LO at the collectors, idle.col2lo_mv (mV) | 0.48 | |
| supply power, idle.supply_mw (mW) | 12.4 to 16.6 | at most 48 at the nominal sample |

Twenty samples on the schematic core at fast_hot, from the comparison run of section 2.1, gave a worst offset of 11.3 mV and a sigma of 6.0 mV. The offset row holds at tt alone, but that corner has the least margin.

### 2.6 Layout

The mixer core and the IF buffer are drawn by layout/mixer_core.tcl and layout/if_buffer.tcl. Both give zero DRC errors, an LVS match and a capacitance-only extraction in their own configurations. The areas and wiring capacitances below are signoff's figures from the run of section 2.1, and the sizes are the layouts' bounding boxes. The pictures are generated from the layouts by layout/picture.py.

| block | size (um) | area (um2) | wiring capacitance (fF) |
|---|---|---|---|
| mixer_core | 100.0 x 79.6 | 7953 | 189 |
| if_buffer | 74.5 x 24.4 | 1814 | 400 |

![mixer core layout](doc/figures/mixer_core.png)

The eight switches form a 2 x 4 array with a dummy at each row end. The I quad takes the corners and the Q quad the middle, so each LO phase is a diagonal pair through the array's centre, and its four gate trunks run in the channel between the rows at equal length. The LO coupling caps sit left (I) and right (Q), the RF coupling caps above, and the IF returns and the VG cap below.

![IF buffer layout](doc/figures/if_buffer.png)

The pair is split into halves placed in the order P N N P with a dummy at each end. The tail mirror is split in two with its reference between the halves, and the loads sit side by side on the axis of symmetry.

### 2.7 CI time

The `make check` run of section 2.1 took 11 min 23 s of wall time on 8 cores and 78 CPU minutes, 682 s of it in the three sign-off runs. Its longest bench runs were the four conv runs, about 285 s each with eight runs at once, against a budget of 15 minutes. The faults check reran the startup row at four corners and the mixer core's LVS, in 7 s and 3 s.

## 3. Ports

The macro's ports are listed below.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| RFP, RFN | input | RF, 100 ohm differential, AC-coupled inside |
| LOIP, LOIN | input | LO 0 and 180 degrees, 12 GHz, 0 dBm from 100 ohm differential |
| LOQP, LOQN | input | LO 90 and 270 degrees, as LOI |
| IFP, IFN | output | IF into 2 kohm differential with 0.3 pF on each side |
| CODE3..CODE0 | input | switch gate bias code, CMOS levels, CODE3 is the MSB; VG is the replica voltage plus the code times a step of 15 to 30 mV |

## 4. Set-up and use

Two commands do all the set-up on a fresh machine. Each installs the Debian packages that it uses and are missing (tcl, make, ngspice, magic), and the klayout Python module from PyPI where no Python on the machine has it.

| command | what it does |
|---|---|
| `bash .ci/run gain` | the main job: simulates the whole circuit at tt and the stored code, and prints its gain; it ends with status 0 when the gain was printed and non-zero when the simulation failed |
| `bash .ci/run` | the test command, `make check` |

The other make targets are listed below. Each runs its benches through `signoff sim`, which supplies the corners, models and extracted layouts.

| target | what it does |
|---|---|
| `make layout` | draws the mixer core and the IF buffer in build/layout from their Magic scripts |
| `make bench BENCH=preamp_block CORNER=slow_cold` | one bench at one corner |
| `make trim` | the whole circuit at tt over the 16 codes (about 9 minutes on 8 cores), and the stored code |
| `make sweep CORNER=slow_cold CODES=7,8,9` | the whole circuit at one corner over some codes |
| `make crossings` | each block's bench at the corner crossings |
| `make mismatch` | idle with 100 samples at tt |
| `make pictures` | the layout pictures in doc/figures |

`make check` draws the layouts, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs the project's own tests (`tclsh tests/run.tcl`). It fails on SIGNOFF FAIL, SIGNOFF ERROR or a failed test, and its last line counts the project's tests as 'N passed, N failed'.

The stored code pick reads the gains from the spec/values.csv that `signoff sim` writes. It fails on a missing or non-finite gain and on a best code below 3 or above 12. `signoff sim` of conv ends with status 1 while the model rows print nothing, so `make gain`, `make trim` and `make sweep` take their status from that check of the gains instead.

## 5. Sign-off

The machine's `signoff` command is a tool that this project needs, and only SIGNOFF PASS is signed off. The project has three configurations.

| configuration | kind | what it judges |
|---|---|---|
| signoff/rakora.toml | models | every row of the specification on the whole circuit, with the locked limits (signoff/rakora.limits.toml and signoff/rakora.corners.toml, copied unchanged) and the project's own rows |
| signoff/mixer_core.toml | analog | the drawn mixer core: DRC, LVS, extraction and its gain on the block alone |
| signoff/if_buffer.toml | analog | the drawn IF buffer: DRC, LVS, extraction and its gain on the block alone |

Two planted faults are [[fault]] entries, each a patch under tests/faults/ that signoff applies to a copy. In bias_startup_dead the start-up pull-up of the bias reference is wired off, which the startup row catches at slow_cold, where leakage cannot start the core. In mixer_gate_phase one switch's gate is wired to the wrong LO phase in the mixer core layout, which its LVS catches.

Every row that is not met, and every part of the specification that is not built yet, stands in signoff/pending with its reason, so a run ends SIGNOFF OPEN until they are closed.

signoff's schematic reader does not look in the [spice] include list for the coil subcircuits that a block uses, so spice/preamp.sp and spice/lo_buffer.sp read models/coil.sp themselves as well.

## 6. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and rakora_top.sp, which joins them |
| models/ | coil.sp, the lumped coils |
| layout/ | one Magic script a drawn block, extblock.py (EXTBlock over the rppd bodies) and picture.py |
| benches/ | the sign-off decks (conv, sparam, idle, startup, noise), block benches, the crossing configurations, and the ngspice scripts tone_phasor, port_gamma, preamp_mu and compression_point |
| trim/ | the stored code, its sweep and its pick |
| signoff/ | the three configurations, the locked limits and corners, pending |
| tests/ | the project's own tests, their cases and the fault patches |
| doc/ | design_review.rst, crossings.rst, notes/ (design failures) and figures/ |
