# Model block runs: IF buffer reference current 3 % low

## 1. Failure

The first fit of the model gave 10.37 dB at tt against 10.58 dB from the whole circuit at the same code, and 7.45 dB against 7.98 dB at slow_cold (conv at slow_cold, `signoff sim`, 2026-12-21), so model_error_db was 0.54 dB there against an aim of 0.5 dB.

## 2. Cause

The DC run took IIF from the bias block sinking current from the shared stand-in diode of benches/harness.sp, a single 4 um PMOS. The IF buffer's own reference is two 4 um units, so the sink sat at a different drain voltage and gave 49.6 uA against 51.1 uA into the real buffer at tt. The buffer's gain follows its current, and the gate node of the reference read 0.559 V in the whole circuit against 0.563 V in the block run.

## 3. Fix

The IF buffer run now carries its own copy of the bias block, so IIF is the current that the bias block sinks from this buffer. The buffer's gain at tt rose from 1.395 to 1.422, and the model's error at the trimmed code became 0.05, 0.35, 0.17 and 0.08 dB at tt, slow_cold, slow_hot and fast_hot (`make model` against the conv runs of 2026-12-21).
