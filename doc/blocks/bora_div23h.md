# bora_div23h: the 2/3 divider cell with a hold

The last cell of [bora_div](bora_div.md): [bora_div23](bora_div23.md) with a HOLD input.
Netlist: `spice/bora_div23h.sp`.

## Ports

As bora_div23, with HOLD between P and OUT: VDD VSS CLK MODIN P HOLD OUT MODOUT. HOLD is the
divider's retimed EXT.

## How it works

HOLD high keeps OUT low and MODOUT high. In the F flip-flop xf = NOT(OUT + M P + HOLD): a fourth
PMOS in series at VDD and an NMOS to VSS. In the M flip-flop an NMOS holds mb low and a PMOS at
VDD cuts mb's two pull-ups. Held, the cell keeps asking cell 2 to end the chain; the held state
is the one a four-cell cycle gives the cell from its MODOUT's rise to its next rising edge, so
let go inside that span it goes on as if it had never stopped (the divider's page says why the
register lets it go there).

## Sizes

As bora_div23, and: the F stage's HOLD PMOS 2 fins like the other three in series (this cell runs
at an eighth of the input rate, so its xf may rise slower); HOLD's NMOS on xf and on mb one fin;
mb's HOLD PMOS 2 fins, so that with one of the 1-fin pull-ups in series mb still rises within a
phase; a slower MODOUT fall only widens its margin after cell 2's. 30 devices.

## Failures met

- [Divider: the fourth cell re-entered the chain out of phase after an odd run of EXT cycles](../notes/div-fourth-cell-phase.md)
