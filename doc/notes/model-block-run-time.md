# Model block runs: over their time budget

## 1. Failure

The first run for the model at one code held the pre-amplifier, both LO buffers and the extracted mixer core for 13 ns at 0.5 ps, so that a coherent 10 ns window held the 100 MHz IF. It took 79 s alone at tt (scratch run, 2026-12-21), against at most 30 s for a block run, and 16 of them a corner would have taken CI far past its budget. Later the first `make check` with the model bench took 227 CPU minutes.

## 2. Cause

With the LO buffers in the run each time step of the extracted core cost about three times as much, and a 100 MHz tone needs 10 ns for a whole period. In the fit, the Tcl reader of each run's waveforms rebuilt a column list at every line, so its time grew with the square of the samples.

## 3. Fix

The LO buffers run once a corner (the lo run), and their output waveform drives the core in the 16 code runs (doc/notes/model-lo-stand-in-kick.md). The code runs last 7 ns, and a least-squares fit of dc and the two IF tones over 1.5 to 7 ns gives their phasors. On the same waveform it agreed with a coherent 10 ns window within 0.01 dB, and shorter windows were rejected because they moved by 0.1 dB. Each code run then takes 23 s alone. The reader now appends to each column, and the fit uses every fourth sample of the 0.5 ps grid, which changed the gain by under 0.001 dB. The clean-clone runs afterwards took 173 to 210 CPU minutes.
