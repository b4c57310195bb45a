# Model front runs: the real DAC doubles their time

## 1. Failure

To leave the DC run to the DAC's own bench, a front run at tt and code 8 was tried with the real bias block and DAC in place of the current source and the gate bias source with its series resistance. It took 112.5 CPU seconds against 54.4 s with the stand-ins (scratch runs of 2026-12-21), which over seven front runs at four corners would have cost 27 more CPU minutes.

## 2. Cause

The DAC's selection tree and code buffers are 77 MOS instances of the schematic, which ngspice evaluates at every time step although they carry only DC, beside about 100 in the extracted mixer core.

## 3. Fix

The front runs keep their stand-ins, valued from the DC run. conv therefore makes the DC run itself (benches/model/dc.sp, sixteen operating points, 13 CPU seconds at tt), and the DAC's bench makes the same run for the gate bias law that the code-order fault moves. That DC run is the one block run made by two benches at a corner.
