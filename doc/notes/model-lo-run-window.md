# Model block runs: LO waveform taken before it settled

## 1. Failure

The lo run lasted 3 ns and took the buffer outputs' phasors over its last 1 ns. A scratch run at tt showed the Q outputs at 0.474 and 0.437 V and 168 degrees apart at 3 ns, against 0.475 and 0.471 V and 178 degrees apart at 6 ns, with the 13 ns run within 0.002 V of the 6 ns one. The code runs of the committed model used the 3 ns waveform. A reading of the bench after the clean-clone runs of 2026-12-21 found it.

## 2. Cause

The Q drive starts at the peak of its cosine, which steps the Q buffer's input coupling caps at t = 0, and its gate feed takes about 5 ns to return.

## 3. Fix

The lo run lasts 6 ns, with the phasors over its last 1 ns (benches/model/lo.sp). The model's figures in the datasheet and the README come from the fit with that waveform.

The LO drive later gained a 0.5 ns rise, which removes the step, and the lo run now lasts 4 ns (doc/notes/whole-run-window.md).
