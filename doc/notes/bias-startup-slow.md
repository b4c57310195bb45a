# Bias reference: slow start-up after the supply ramp

## 1. Failure

With the first start-up branch the core was still 15 % below its settled current 1 us after the supply ramp at slow_cold. When the PMOS length was doubled to improve output compliance, the current read 10 us after the ramp at slow_hot was 55 % below the value of the conducting operating point. The results are listed in the table below (iref_error_pct of benches/bias_block.sp, shortened to 1 us after the ramp where noted).

| variant                         | corner    | read at         | error (%) |
|---------------------------------|-----------|-----------------|-----------|
| XMS2 4u/1u, PMOS L = 1 um       | slow_cold | 1 us after ramp | -15.1     |
| XMS2 4u/1u, PMOS L = 2 um       | slow_hot  | 10 us after ramp| -55.0     |
| XMS2 4u/1u, no kick device      | slow_cold | 10 us after ramp| -99.99    |
| XMS2 1u/2u, PMOS L = 1 um       | slow_cold | 1 us after ramp | +0.01     |

The run without a kick device stayed at 0.5 nA. In that run the operating point solved from zero still found the conducting state, so only the ramp, compared with a separate operating point held by .nodeset, exposes the off state.

## 2. Cause

XMS2 released the start-up node once the core carried about 2 % of its final current. Above that point only the loop gain of the core charges PG, which carries the gates of XMP5 to XMP7 (about 3000 um of width), so the last part of the climb was slow.

## 3. Fix

XMS2 was reduced to w = 1 um, l = 2 um (a fifth of the density of XMN3), so the kick holds until the core is near a fifth of its final current. The core is now within 0.02 % of its settled value 1 us after the ramp at every corner. XMS2 can still sink five to eight times the XMS1 pull-up in the on state, so SU stays below 30 mV and XMS3 passes under 10 pA.
