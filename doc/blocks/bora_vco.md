# bora_vco: the ring oscillator

Seven [bora_vco_stage](bora_vco_stage.md) stages in a ring, their bias
[bora_vco_bias](bora_vco_bias.md), and an output inverter. Netlist: `spice/bora_vco.sp`, a
level: it includes no cells.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| EN | in | high: bias and ring on |
| TRIM3..TRIM0 | in | band code; a higher code is a faster ring |
| VCTRL | in | control voltage; higher VCTRL, slower ring (Kvco negative) |
| OUT | out | the ring's output, to the divider and the buffer |
| IBCP | out | sinks I_ring / 20 from the pump's input |
| VPRE | out | the filter's preset |

## How it works

The stages run from node n7 back to n1; the bias's VP and VN set each stage's starving current.
The output inverter (8 fins NMOS, 12 PMOS) loads n7 with about 1.4 fF, 3 % of its about 50 fF, so
the ring stays nearly symmetric, and drives 2 to 4 fF with edges well under a tenth of a 4 GHz
period. The ring's nets and VP, VN carry the wire load times wscale.

## Measured

The oscillator bench's band table, cover, overlap, pushing and temperature hold, and the ring's
top frequency, are on the [bias page](bora_vco_bias.md#measured) (runs build/j/s1_osc_*,
2026-12-21).

## Failures met

- [Oscillator runs: the operating point met a singular matrix at ff, 125 C](../notes/vco-op-singular.md)
- [Oscillator bench: ngspice stalled on PWL breakpoints](../notes/vco-pwl-stall.md)
- [Oscillator bench: the pump's window run met a singular matrix with the real bias](../notes/vco-window-op.md)
- [Ring: the bias settles slowly at ss, 125 C, and rings at low codes](../notes/ring-bias-settling.md)
- [Model bench: the ring run with the loop's loads found no operating point](../notes/ring-loaded-op.md)
- [Mismatch bench: a seed's ring run found no operating point at ff](../notes/mc-ring-op.md)
- [Mismatch bench: slow seeds gave too few edges](../notes/mc-short-steps.md)
- [Oscillator bench: every step measured three periods of its code's slowest frequency](../notes/osc-step-floors.md)
- [Oscillator bench: the pushing runs measured the lock point that the band gives](../notes/osc-pushing-lock-point.md)
- [Mismatch bench: slow seeds measured their bands twice](../notes/mc-seed-parts.md)
