# Mixer core: source-drain coupling of the drawn switches

## 1. Failure

The first drawn core converted at -7.71 dB at tt with VG at 0.55 V on its extracted netlist (mixer_core_block deck with the gate bias held at 0.55 V and the LO coil at 2 nH, `signoff sim` at tt). The same netlist with the couplings between each switch's source and drain nets deleted gave -6.41 dB, so those couplings alone cost 1.3 dB.

## 2. Cause

With its default via coverage the generator runs Metal1 and Metal2 along every source and drain finger, and the Metal3 straps of the two nets sat 0.255 um apart. Magic extracted 5.3 fF between source and drain of each switch. At 24 GHz that is 1.2 kohm across a switch that should be open, so part of the RF reaches the middle and IF nodes in the wrong LO quarter.

## 3. Fix

The switches are generated with `viasrc 0 viadrn 0 viagate 0`, so only Metal1 runs along the fingers. The strips are joined by Metal2 straps 0.51 um apart, and the gate bar is reached by a Via1 between two poly contacts. The coupling fell to 2.8 fF a switch, and the capacitances of the other nodes fell with it, as the following table shows (wiring only, extracted, signoff/mixer_core.toml).

| node            | before (fF) | after (fF) |
|-----------------|-------------|------------|
| gate, each      | 20.9        | 17.9       |
| RF, switch side | 21.3        | 15.0       |
| middle          | 26.7        | 14.8       |
| IF              | 16.2        | 9.8        |

Under the same conditions the core then gave -6.92 dB at tt. With the final bench (replica gate bias at code 8, coil at 2.15 nH) it gives -7.11 dB at tt and -7.76 dB at slow_cold, the worst corner.
