# IF buffer: DRC breaks in the redrawn layout

## 1. Failure

The first drawing of the degenerated buffer and its level loop broke three rules in Magic's DRC (layout/if_buffer.tcl, `drc listall why`).

## 2. Cause and fix

| rule | cause | fix |
|---|---|---|
| M2.b | a gate jog narrower than its via pad left a notch | the jog is as tall as the pad |
| M1.e | supply rails drawn along the guard rings made a wide line that needs 0.22 um to the gate bars | the rails sit off the rings and join each ring by a 0.5 um tab |
| M2.b | the via stacks on the taller load heads came 0.195 um from the INN bus | the loads moved down 0.13 um |

`signoff run signoff/if_buffer.toml` then reports zero DRC errors and an LVS match.
