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

Every row with its limit, its figure at each corner, its view and the run that made it is listed in the [Rakora datasheet](doc/datasheet.rst), section 5, with the model, the trim and the main curves. Those figures come from `make check`, the command that `bash .ci/run` calls, run on 2026-12-21 in the working tree of the commit that added the datasheet. In that run signoff/rakora.toml met all 17 spec items, every binding row among them, at the trimmed codes 7, 9, 7 and 6, and both drawn blocks' configurations gave SIGNOFF PASS. The two stretch rows stay unmet and listed in signoff/pending (p1db from the model at -22.0 to -17.7 dBm against -15 dBm, noise_figure from the .noise estimate at 12.1 dB at slow_hot against 12 dB). The gain rows are summarised below in dB, on the extracted view except model_gain, which is the model's gain from `make model` on 2026-12-21 (after the LO run was lengthened, doc/notes/model-lo-run-window.md) less the transistors' gain from `make check`.

| row | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| gain at the trimmed code, conv.gain_db | 10.58 | 7.98 | 7.21 | 10.83 |
| gain_300mhz, conv.gain300_rel_db | -0.56 | -0.66 | -0.60 | -0.48 |
| model_gain, conv.model_error_db | 0.18 | 0.22 | 0.12 | 0.14 |
| gain at the code stored from tt, conv.gain_stored_db | 10.58 | 7.72 | 7.21 | 10.65 |

The faults check of that run missed dac_code_order (doc/notes/model-fault-no-value.md), so signoff/rakora.toml ended SIGNOFF FAIL there. Section 2.7 gives the run that followed the fix.

The same rows on the schematic core, run with `signoff sim signoff/rakora.toml conv idle --corner tt,slow_cold,slow_hot,fast_hot --schematic` on 2026-12-21 at commit b66a6b1 with conv then a deck at the stored code 7, are set beside the extracted figures of that commit below. The schematic core carries no wire loads, while the LO buffer is tuned to the drawn core, so the schematic's LO swing is 15 % lower. The circuit has not changed since that commit.

| row | view | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| gain at code 7 (dB) | extracted | 10.58 | 7.72 | 7.21 | 10.65 |
| gain at code 7 (dB) | schematic | 10.34 | 7.06 | 7.13 | 10.50 |
| gain_300mhz at code 7 (dB) | extracted | -0.56 | -0.59 | -0.60 | -0.47 |
| gain_300mhz at code 7 (dB) | schematic | -0.44 | -0.29 | -0.52 | -0.40 |
| offset, worst of 20 (mV) | extracted | 3.18 | | | |
| offset, worst of 20 (mV) | schematic | 5.89 | | | |
| lo2_leakage, worst of 20 (dBm) | extracted | -93.5 | | | |
| lo2_leakage, worst of 20 (dBm) | schematic | -83.6 | | | |

### 2.2 Model and trim

The conv bench fits the model at each corner from block runs, runs the trim routine on it, and then simulates the whole circuit at the trimmed code and its two neighbours, and at the stored code where that is neither. The table below sets the model's gain against code beside whole-circuit sweeps made before the trim moved to the model (`signoff sim` of the whole circuit with `--at code=...` on 2026-12-20 and 2026-12-21, circuit of commit b66a6b1, extracted view, dB). The model's figures come from `make model` on 2026-12-21, with the 6 ns LO run.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, model | 6.23 | 7.52 | 8.58 | 9.41 | 10.02 | 10.45 | 10.69 | **10.77** | 10.70 | 10.49 | 10.16 | 9.71 | 9.15 | 8.49 | 7.74 | 6.89 |
| tt, transistors | 6.26 | 7.51 | 8.53 | 9.32 | 9.90 | 10.30 | 10.52 | **10.58** | 10.51 | 10.30 | 9.97 | 9.54 | 8.99 | 8.35 | 7.62 | 6.79 |
| slow_cold, model | 2.55 | 3.74 | 4.80 | 5.72 | 6.49 | 7.11 | 7.58 | 7.91 | 8.11 | **8.20** | 8.16 | 8.03 | 7.80 | 7.47 | 7.07 | 6.58 |
| slow_cold, transistors | | | | | | | | 7.72 | 7.91 | **7.98** | 7.94 | 7.81 | | | | |
| slow_hot, model | 2.10 | 3.51 | 4.71 | 5.67 | 6.40 | 6.91 | 7.21 | **7.33** | 7.28 | 7.07 | 6.71 | 6.22 | 5.60 | 4.87 | 4.02 | 3.07 |
| slow_hot, transistors | | | | | | 6.83 | 7.11 | **7.21** | 7.15 | 6.93 | | | | | | |
| fast_hot, model | 6.55 | 8.06 | 9.24 | 10.09 | 10.64 | 10.93 | **10.97** | 10.79 | 10.41 | 9.85 | 9.12 | 8.24 | 7.20 | 6.03 | 4.72 | 3.30 |
| fast_hot, transistors | | | | | 10.54 | 10.80 | **10.83** | 10.65 | 10.27 | | | | | | | |

The model keeps the same best code as the transistors at every corner (7, 9, 7 and 6), all within 2 of the tt best and at least 3 from either end, and it lies within 0.23 dB of every swept code. The stored code 7 came from the trim routine at tt (`make trim`), and at the stored code every corner lies within 0.26 dB of its own best. The design failures of the block runs and their fixes are in doc/notes/ (model-block-run-time.md, model-lo-stand-in-kick.md, model-iif-stand-in.md, model-lo-run-window.md, model-fault-no-value.md and model-stderr-pipe.md).

The model's input P1dB at tt is -21.0 dBm (`make model`). It was checked once against the whole circuit at tt and the stored code with one tone at two levels (`signoff sim signoff/rakora.toml sweep --corner tt --at arf=0.0282,0.0562 --at arf300=0` on 2026-12-21, extracted view), which gave 0.50 dB of compression at -24.0 dBm and 2.25 dB at -18.0 dBm against 0.39 and 2.17 dB from the model at the same input powers. The sweep bench prints gain300_rel_db as well, which means nothing with the second tone off.

### 2.3 Noise at the trimmed codes

The noise bench runs at the stored code. Rerun at the trimmed codes of slow_cold (9) and fast_hot (6) with `signoff sim signoff/rakora.toml noise --corner C --at code=N` on 2026-12-21, the DSB estimate is 10.1 and 10.0 dB there. At tt and slow_hot the trimmed code is the stored code, and `make check` gives 9.3 and 12.1 dB. Each figure is the bench's estimate from .noise of the pre-amplifier and IF buffer with the mixer gain from a short transient of the whole circuit on the extracted view. The stretch row therefore stays unmet at slow_hot alone, where the pre-amplifier's own noise figure rises to 4.1 dB from 2.9 dB at tt.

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

`bash .ci/run` in a clean clone of commit 71b1f17, with an empty HOME, took 29 min 24 s of wall time on 8 cores and 210 CPU minutes, about 5 % over the 200 aimed at. The three sign-off runs took 1729 s, 1340 s of it for the rows of signoff/rakora.toml and 273 s for its faults. All three configurations gave SIGNOFF PASS, the faults check caught all three faults (dac_code_order at tt and slow_hot, where the trim routine kept code 14), and the project's tests gave 112 passed and 0 failed. Its longest bench runs were the four conv runs, 1056 to 1078 s each, which hold the block runs, the fit, the trim and three whole-circuit transients (four at slow_cold, where the stored code 7 is not a neighbour of the trimmed code 9). At tt the whole-circuit transients took 263 to 419 s each and the front runs of the model about 30 s each with every core busy, against 205 to 270 s and 23 s alone. The four model bench runs took 271 to 282 s, and the faults check reran them at every corner for the code-order fault.

The clean-clone run before it, on commit 4188b7d, took 25 min 30 s and 173 CPU minutes and met every row, but missed dac_code_order. At slow_hot the model bench's DC run had its figure lines broken by ngspice's stderr in the shared pipe, so that run gave no value and the row was in error rather than failed. The block runs now keep stderr in a file of their own (doc/notes/model-stderr-pipe.md).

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

Two commands do all the set-up on a fresh machine. Each installs the Debian packages that it uses and are missing (tcl, make, ngspice, magic, iverilog), the klayout Python module from PyPI where no Python on the machine has it, and cocotb from PyPI into build/venv.

| command | what it does |
|---|---|
| `bash .ci/run gain` | the main job: simulates the whole circuit at tt and the stored code, and prints its gain; it ends with status 0 when the gain was printed and non-zero when the simulation failed |
| `bash .ci/run` | the test command, `make check` |

The other make targets are listed below. Each runs its benches through `signoff sim`, which supplies the corners, models and extracted layouts.

| target | what it does |
|---|---|
| `make layout` | draws the mixer core and the IF buffer in build/layout from their Magic scripts |
| `make venv` | makes build/venv with cocotb 2.0.1, from $PYTHON_EXE, whose libpython is shared |
| `make bench BENCH=preamp_block CORNER=slow_cold` | one bench at one corner |
| `make trim` | the model bench at tt, whose trim routine stores its code in trim/typical_code.sp |
| `make model` | the model bench at every corner (block runs, fit and trim), for the datasheet |
| `make sweep CORNER=slow_cold CODES=7,8,9` | the whole circuit at one corner over some codes (the sweep bench) |
| `make plots` | the datasheet curves in doc/figures, from the runs of `make check` and `make model` |
| `make crossings` | each block's bench at the corner crossings |
| `make mismatch` | idle with 100 samples at tt |
| `make pictures` | the layout pictures in doc/figures |

`make check` draws the layouts, makes build/venv, runs `signoff run` on every configuration in signoff/, prints signoff/pending, and runs the project's own tests (`tclsh tests/run.tcl`, which also runs the Python tests of the trim routine and the model through tests/unit.py). It fails on SIGNOFF FAIL, SIGNOFF ERROR or a failed test, and its last line counts the project's tests as 'N passed, N failed'.

## 5. Sign-off

The machine's `signoff` command is a tool that this project needs, and only SIGNOFF PASS is signed off. The project has three configurations.

| configuration | kind | what it judges |
|---|---|---|
| signoff/rakora.toml | models | every row of the specification on the whole circuit, with the locked limits (signoff/rakora.limits.toml and signoff/rakora.corners.toml, copied unchanged) and the project's own rows |
| signoff/mixer_core.toml | analog | the drawn mixer core: DRC, LVS, extraction and its gain on the block alone |
| signoff/if_buffer.toml | analog | the drawn IF buffer: DRC, LVS, extraction and its gain on the block alone |

Three planted faults are [[fault]] entries, each a patch under tests/faults/ that signoff applies to a copy. In bias_startup_dead the start-up pull-up of the bias reference is wired off, which the startup row catches at slow_cold, where leakage cannot start the core. In dac_code_order the code pins reach the DAC's selection tree in reverse bit order, which moves the model's gain against code and its trimmed code; the project's row trim_code on the model bench catches it. In mixer_gate_phase one switch's gate is wired to the wrong LO phase in the mixer core layout, which its LVS catches.

Every row that is not met, and every part of the specification that is not built yet, stands in signoff/pending with its reason, so a run ends SIGNOFF OPEN until they are closed.

signoff's schematic reader does not look in the [spice] include list for the coil subcircuits that a block uses, so spice/preamp.sp and spice/lo_buffer.sp read models/coil.sp themselves as well.

## 6. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and rakora_top.sp, which joins them |
| models/ | coil.sp, the lumped coils |
| layout/ | one Magic script a drawn block, extblock.py (EXTBlock over the rppd bodies) and picture.py |
| benches/ | the sign-off decks (sparam, idle, startup, noise), the command benches conv.tcl and model.tcl with blocks.tcl (block runs and model fit) and the block run decks in benches/model/, the whole-circuit deck whole.sp and its sweep bench, block benches, the crossing configurations, and the ngspice scripts tone_phasor, port_gamma, preamp_mu and compression_point |
| model/ | rakora.sv, the real-number SystemVerilog model |
| trim/ | the trim routine (routine.py, on cocotb), its runner run.py, and the stored code |
| signoff/ | the three configurations, the locked limits and corners, pending |
| tests/ | the project's own tests, their cases and the fault patches |
| doc/ | datasheet.rst, design_review.rst, crossings.rst, notes/ (design failures), plots.py and figures/ |
