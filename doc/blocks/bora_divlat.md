# bora_divlat: the divider register's static latch

A static D latch, five times in [bora_div](bora_div.md): three latches for P2..P0 and two as the
flip-flop for EXT. Netlist: `spice/bora_divlat.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| D | in | data |
| EN, ENB | in | enable and its complement: open while EN is high |
| Q | out | the storage node: D while open, held while closed |
| QB | out | NOT Q |

## How it works and sizes

A transmission gate writes the storage node Q while EN is high; an inverter gives QB, and a
clocked inverter from QB back to Q, on only while EN is low, holds it. Static, since the divider's
register may hold for a whole FB period at the slowest ring (tens of ns), where a dynamic node
would leak (note "Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input"). rvt, one fin
throughout: it switches at most once an FB period and has some two VCO periods to settle; held,
the feedback drives Q's load, a cell's P input (three fins of gates). 8 devices.
