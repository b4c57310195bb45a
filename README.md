# Rakora

Rakora is a 24 GHz zero-IF downconverter hard macro for automotive FMCW radar receivers on IHP SG13G2. A pseudo-differential npn13G2 pre-amplifier drives a passive double-balanced subharmonic mixer of eight sg13_lv NMOS switches. Two LO buffers drive the switch gates with four phases at 12 GHz, so the mixer converts at twice the LO frequency and the LO sits away from the RF band. A PMOS IF buffer with degenerated split tails drives the 2 kohm differential load, its output level held at half a PMOS threshold reference by a local loop. A 4-bit DAC sets the switch gate bias as a replica of the switch threshold plus a PTAT step per code. A PTAT reference biases the pre-amplifier, the DAC and the IF buffer, and a second reference core with an rsil resistor gives the LO buffers a current that is flat over temperature. The macro runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 105 C and has no clock or on-chip logic.

Every block is a hand-written SPICE subcircuit on the kit's devices (spice/). The mixer core and the IF buffer are also drawn in Magic from the kit's generators (layout/), and every whole-circuit figure simulates them from their extracted layout. The coils are the only lumped models (models/coil.sp), with a Q of 15 at 24 GHz and 12 at 12 GHz. The gate bias code is trimmed on a real-number SystemVerilog model (model/rakora.sv) by a test-program routine on cocotb (trim/), and the transistors are then checked at the trimmed code and its neighbours.

The [Rakora datasheet](doc/datasheet.rst) gives every figure with its run and view, the model and the trim, the curves and the layout.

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

The two switch quads are in series (Kodkani and Larson, Section II-A). A path from RF to IF conducts only while its I and Q switches both conduct, so the mixing function is a square wave at twice the LO frequency. The gate bias VG is the voltage of a diode-connected replica built from 46 of the switch's own 2 um fingers, plus the code times a step of IDAC through a 715 ohm rppd unit.

## 2. Results

The figures in this section come from one run of the test command, `time bash .ci/run`, on a clean clone of commit 52b9e1d with an empty HOME, on 2026-12-21 on an 8-core machine (AMD EPYC). All three configurations gave SIGNOFF PASS and the project's tests gave 146 passed and 0 failed. The final clean-clone run, of commit d2e7c27, which adds the second-order bench and documents, gave the same figures. The datasheet, section 5, lists every row with the same run.

### 2.1 Specification rows

The specification's rows are listed below, at the trimmed code of each corner (6, 7, 7 and 6) for the gain rows and at the stored code 6 for the others. "Extracted" is the whole circuit with the mixer core and IF buffer from their extracted layouts and the other blocks from their schematics.

| row | limit | tt | slow_cold | slow_hot | fast_hot | view |
|---|---|---|---|---|---|---|
| gain_typical, gain (dB) | at least 0 at tt, -3 at every corner | 7.80 | 8.65 | 5.75 | 5.66 | extracted |
| gain_300mhz (dB) | at least -3 | -0.38 | -0.45 | -0.47 | -0.32 | extracted |
| model_gain (dB) | at most 1 | 0.13 | 0.10 | 0.07 | 0.14 | model against extracted |
| s11 (dB) | at most -10 | -16.0 | -13.0 | -12.3 | -14.0 | schematic pre-amplifier, extracted core, LO on |
| stability | at least 1 | 1.216 | 1.217 | 1.217 | 1.216 | schematic pre-amplifier |
| offset (mV) | at most 15, worst of 20 samples | 2.23 | | | | extracted |
| lo2_leakage (dBm) | at most -40, worst of 20 samples | -73.7 | | | | extracted |
| supply_power (mW) | at most 48 | 17.3 | | | | extracted |
| startup (%) | at most 5 | 0.00 | 0.00 | 0.00 | 0.00 | schematic bias |
| p1db, stretch (dBm) | at least -15 | -14.09 | -14.31 | -13.77 | -14.23 | model |
| noise_figure, stretch (dB) | at most 12 | 8.50 | 7.83 | 11.47 | 10.01 | estimate from .noise, the running circuit's gain and the mixer's simulated output resistance |

Every binding row and both stretch rows are met. The stretch rows pull against each other through the pre-amplifier's gain, which its collector de-Q sets: four design points of 100 to 130 ohm moved the noise figure at slow_hot from 12.04 to 11.23 dB and the worst P1dB from -13.8 to -14.55 dBm, and the circuit keeps 120 ohm, which leaves 0.53 dB of margin on the noise figure and 0.69 dB on P1dB (datasheet section 5.8, doc/notes/noise-figure-slow-hot.md). The gain is shared out for range: 11.85 to 12.69 dB in the pre-amplifier, -4.4 to -6.2 dB in the mixer and -0.5 to +0.9 dB in the IF buffer, so the stages compress by 0.69 to 0.93 dB in sum at -15 dBm (`make compression`, extracted core, the datasheet's run B). The mixer's share of that, 0.56 to 0.71 dB against 0.3 dB of the stage budget, stands in signoff/pending. The project's own rows (the gain at the neighbours of the trimmed code and at the stored code, the trimmed code, the gate bias law, the two reference cores' start-up, the LO pair's stress at +3 dBm of LO, the common-mode stability, the offset's spread, and the drawn blocks' own rows) are met as well, and the datasheet lists them.

The macro was redesigned for the stretch rows after measuring the earlier design (doc/notes/stretch-measurements-landed.md). The noise estimate now takes the mixer's output resistance from the running whole circuit, 195 to 217 ohm a side in the run above (190 to 254 ohm on the earlier design) rather than the 1 kohm assumed before, and that room was spent on a lower pre-amplifier gain. The LO buffers hold near 0.6 V at the switch gates from a flat reference current, the IF buffer's range follows |Vtp|, and the pre-amplifier's gain no longer drops at slow_hot.

### 2.2 CI time

The final run, of commit d2e7c27, took 19 min 28 s of wall time and 131.7 CPU minutes of user time (0.5 of system time). Its parts are listed below.

| part | wall time (s) | CPU time, user (s) |
|---|---|---|
| packages, layout and build/venv | 11 | |
| signoff/if_buffer.toml | 64 | 259 |
| signoff/mixer_core.toml | 31 | 131 |
| signoff/rakora.toml | 990 | 7430 |
| project tests | 71 | 69 |

The longest bench is conv, which took 695 to 738 s a corner in that run, the four corners side by side with the sparam and noise runs of every corner (279 to 342 s each) and the 21 idle runs. The faults check took 25 s. The second-order bench has no row yet, so CI does not run it.

The budget below takes each configuration's measured CPU time with 20 % of margin, and counts four more configurations of kind analog for the drawn blocks to come, each at the 131 CPU seconds of signoff/mixer_core.toml.

| part | measured (min) | budget (min) |
|---|---|---|
| signoff/rakora.toml | 123.8 | 148.6 |
| signoff/if_buffer.toml | 4.3 | 5.2 |
| signoff/mixer_core.toml | 2.2 | 2.6 |
| project tests, packages and layout | 1.4 | 1.6 |
| four drawn blocks to come | | 10.5 |
| total | 131.7 | 168.5 |

The same machine is not steady from run to run. Clean-clone runs of the same circuit and sign-off benches took 14 min 24 s and 100.9 CPU minutes (commit 8104253), 15 min 19 s and 108.4 (52b9e1d), and 37 min 27 s and 129.0 (1c0745b, while other simulations loaded the machine to about 20 on 8 cores). Runs of commits 0057e71 and 9983e08, whose circuits differ from this one in the pre-amplifier's de-Q alone, took 146.3 and 157.0 CPU minutes; the cause of the spread was not found. With the slowest of them the budget is 204.6 minutes, 4.6 over, so the drawing of the other blocks must still come with savings elsewhere. On a machine 1.5 times slower than this one the final run would take near 29 minutes and 198 CPU minutes, at the edge of the budget. On a 2-core machine of this speed the slowest would take near 80 minutes of wall time, inside CI's 120. The earlier design's rakora configuration took 117.4 CPU minutes on a slower machine (Intel Xeon at 2.0 GHz), where one of its whole-circuit runs took 237 s against 189 s here.

### 2.3 Mismatch

CI runs idle with 20 fixed-seed mismatch samples at tt, which give a worst offset of 2.23 mV, an offset sigma of 0.92 mV and a worst 2LO leakage of -73.7 dBm in the run above. `make mismatch` runs 100 samples at tt and 20 at slow_cold and at fast_hot. It was last run on the earlier design (commit e0de099, worst offset 3.19, 2.23 and 4.05 mV) and has not been run on this one.

### 2.4 Other records

The datasheet also gives each stage's gain and compression at every corner (`make compression`), the gain against LO drive (`make lo_drive`), the absolute maximum RF input from the overdrive bench at fast_hot (-11 dBm available from 100 ohm, where the pre-amplifier's peak Vce reaches 1.566 V against the model's 1.6 V, which -10 dBm reaches with no margin, extracted core, the datasheet's run D), the trade of P1dB against the noise figure over four collector de-Q design points (datasheet section 5.8, run E), the model's compression against the transistors', the layout of the two drawn blocks and the curves. doc/crossings.rst gives each block's bench at four corner crossings, where the LO pair's peak Vds at +3 dBm of LO reaches 1.557 V at slow_cold_bcs; those crossings leave out cold at 1.32 V, where the LO pair exceeds the project's 1.5 V rows at 0 dBm of LO, and the kit model's 1.6 V at +3 dBm, or at 0 dBm with slow transistors and bcs passives; both cases stand in signoff/pending. doc/design_review.rst gives the review findings with the tests that cover them, and doc/notes/ the design failures met and their fixes.

The second-order bench (benches/iip2.sp, two tones of -30 dBm in a 40 ns Hann window) reads -95.9 dBc on the symmetric schematic view, and its known-answer runs with one IF return unequal are in doc/notes/iip2-measurements.md. One nominal run at tt gives -72.5 dBc, an IIP2 of +42.5 dBm (extracted mixer core and IF buffer, the note's run). The runs at slow_cold and fast_hot, at -36 dBm a tone and over 20 samples (`make iip2`) stopped at signoff's time-out on a machine loaded by other simulations, and they and the rows of that work stand in signoff/pending.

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

Two commands do all the set-up on a fresh machine. Each installs the Debian packages that it uses and are missing (tcl, tcllib, make, ngspice, magic, iverilog), the klayout Python module from PyPI where no Python on the machine has it, and cocotb from PyPI into build/venv.

| command | what it does |
|---|---|
| `bash .ci/run gain` | the main job: simulates the whole circuit at tt and the stored code, and prints its gain; it ends with status 0 when the gain was printed and non-zero when the simulation failed |
| `bash .ci/run` | the test command, `make check` |

`make check` draws the layouts, makes build/venv, runs `signoff run` on every configuration in signoff/ with the time of each, prints signoff/pending, and runs the project's own tests (`tclsh tests/run.tcl`, which also runs the Python tests of the trim routine and the model through tests/unit.py). It fails on SIGNOFF FAIL, SIGNOFF ERROR or a failed test, and its last lines count the project's tests as 'N passed, N failed'.

The other make targets are listed below. Each runs its benches through `signoff sim`, which supplies the corners, models and extracted layouts.

| target | what it does |
|---|---|
| `make layout` | draws the mixer core and the IF buffer in build/layout from their Magic scripts |
| `make venv` | makes build/venv with cocotb 2.0.1, from $PYTHON_EXE, whose libpython is shared |
| `make bench BENCH=preamp_block CORNER=slow_cold` | one bench at one corner |
| `make trim` | the model bench at tt (fit and trim, no whole-circuit run), which stores its code in trim/typical_code.sp |
| `make model` | the model bench at every corner |
| `make sweep CORNER=slow_cold CODES=7,8,9` | the whole circuit at one corner over some codes (the sweep bench) |
| `make compression` | the whole circuit at the trimmed code of each corner (TRIMMED) for single tones of -40, -20 and -15 dBm, with the gain of each stage |
| `make lo_drive` | the whole circuit at -3, 0 and +3 dBm of LO at tt and slow_cold, and at +3 dBm at fast_hot |
| `make iip2` | the second-order intercept of the whole circuit at the trimmed code at tt, slow_cold and fast_hot, and over 20 fixed-seed samples at tt |
| `make plots` | the datasheet curves in doc/figures, from the run of `make check` and the tt run of `make compression` |
| `make crossings` | each block's bench at the corner crossings |
| `make mismatch` | idle with 100 samples at tt and 20 at slow_cold and fast_hot |
| `make pictures` | the layout pictures in doc/figures |

## 5. Sign-off

The machine's `signoff` command is a tool that this project needs, and only SIGNOFF PASS is signed off. The project has three configurations.

| configuration | kind | what it judges |
|---|---|---|
| signoff/rakora.toml | models | every row of the specification on the whole circuit, with the locked limits (signoff/rakora.limits.toml and signoff/rakora.corners.toml, copied unchanged) and the project's own rows |
| signoff/mixer_core.toml | analog | the drawn mixer core: DRC, LVS, extraction and its gain on the block alone |
| signoff/if_buffer.toml | analog | the drawn IF buffer: DRC, LVS, extraction, and its gain, 1 dB compression point and level loop's phase margin on the block alone |

conv is the one bench that fits the model at a corner. It runs the block runs and the fit, the trim routine on the model, and the whole circuit at the trimmed code, its two neighbours and the stored code, and it prints the trimmed code for the row trim_code. The DAC's block bench (dac_block) prints the gate bias of every code, and its script fits the model's gate bias law to it for the rows gate_step and gate_law.

Three planted faults are [[fault]] entries, each a patch under tests/faults/ that signoff applies to a copy. In bias_startup_dead the start-up pull-up of the bias reference is wired off, which the startup row catches at slow_cold, where leakage cannot start the core. In dac_code_order two code pins reach the DAC's selection tree swapped, so the gate bias no longer rises a step a code, and the step of the model's gate bias law falls under the 15 mV of the row gate_step; its rerun at each corner is one DC run. In mixer_gate_phase one switch's gate is wired to the wrong LO phase in the mixer core layout, which its LVS catches.

Every row that is not met, every design budget missed, and every review case or part of the specification that is not built yet stands in signoff/pending with its reason.

signoff's schematic reader does not look in the [spice] include list for the coil subcircuits that a block uses, so spice/preamp.sp and spice/lo_buffer.sp read models/coil.sp themselves as well.

## 6. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, and rakora_top.sp, which joins them |
| models/ | coil.sp, the lumped coils |
| layout/ | one Magic script a drawn block, extblock.py (EXTBlock over the rppd bodies) and picture.py |
| benches/ | the sign-off decks (sparam, idle, startup, noise, dac_block), the command benches conv.tcl and model.tcl with blocks.tcl (block runs, whole-circuit fit and model fit), the block run decks in benches/model/, the whole-circuit deck whole.sp with its sweep bench, the overdrive bench, the second-order bench iip2.sp with iip2_tones.sp, block benches, the crossing configurations, the scripts gate_law.tcl and whole_fit.tcl, and the ngspice scripts tone_phasor, port_gamma, preamp_mu, compression_point and lo_pair_peaks |
| model/ | rakora.sv, the real-number SystemVerilog model |
| trim/ | the trim routine (routine.py, on cocotb), its runner run.py, and the stored code |
| signoff/ | the three configurations, the locked limits and corners, pending |
| tests/ | the project's own tests, their cases and the fault patches |
| doc/ | datasheet.rst, design_review.rst, crossings.rst, notes/ (design failures), plots.py and figures/ |
