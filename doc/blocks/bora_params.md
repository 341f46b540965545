# bora_params: the global parameters

The parameters that every bench and cell shares. Netlist: `spice/bora_params.sp`.

## Parameters

| parameter | default | what |
|---|---|---|
| rscale | 1 | multiplies every ideal resistor |
| cscale | 1 | multiplies every capacitor, wire loads included |
| wscale | 1 | multiplies the wire load in the ring, its bias and the pump; 2 stands in for a drawn layout |
| cwire | 0.15 fF | the wire load of one local net, before scaling |

The corner sets rscale and cscale (the specification, section "The specification": resistors spread by
20 %, capacitors by 10 %):

| corner | process | VDD | temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 | 1.0 |
| ss | ss | 0.665 V | 125 C | 1.2 | 1.1 |
| ff | ff | 0.735 V | -40 C | 0.8 | 0.9 |

The oscillator bench also runs each corner at -40, 40 and 125 C.

## How it is used

Benches include this file first, then the corner's header (`$SIGNOFF_HEADER` under signoff, or the
header that `bora.spice` writes from the corner table outside it). The header's `.param` lines
win, since the last `.param` of a name wins.

Every local net of a cell carries one wire-load capacitor `Cw_<net>` of cwire x cscale (x wscale
in the ring, its bias and the pump). These stand in for layout; the area estimate
(doc/area.md) does not count them.

The doubled wire load: the ring with its bias and the pump are rerun at wscale = 2, and
doc/wire_load.md reports how each binding margin moves.
