# IF buffer layout: Metal2 notches at the gate bars

## 1. Failure

The first layout script gave 232 Metal2 spacing errors (M2.b) in Magic's check (`drc check; drc listall why`). They sat where the Metal2 gate stubs join the gate bars, on the tail mirror and then on the pair, and between the source and drain Metal2 and the gate bars of every tail finger.

## 2. Cause

The generator gives each gate contact a Metal2 pad 0.2 um wide that stands 45 nm proud of the gate bar on both sides. A stub placed between two pads leaves a notch of 0.05 to 0.1 um. Apart from that, sg13_lv_pmos at w = 4 um and l = 0.5 um with the default via cover (viasrc 100, viadrn 100) draws its source and drain Metal2 0.105 um from the gate bar, which fails M2.b inside the generated cell.

## 3. Fix

Every stub is centred on a gate contact (0.3 um wide on the pair, 0.4 um on the tail), and the tail devices are drawn with viasrc 90 and viadrn 90. Magic then reports no error, and `signoff run signoff/if_buffer.toml --only drc,lvs,pex` passes DRC with the kit's deck, matches LVS and extracts capacitance only.
