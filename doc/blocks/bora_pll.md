# bora_pll: the analog loop

The top level of the analog loop: the ring with its bias, the divider, the PFD, the pump, the
filter and the output buffer. The logic (start-up sequencer, band search, lock detector) sits
outside and drives the static inputs. Netlist: `spice/bora_pll.sp`, a level: it includes no
cells.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| REF | in | the 250 MHz reference |
| EN | in | high: ring and bias on |
| TRIM3..TRIM0 | in | band code |
| PRE | in | high: the filter held at VPRE (band search, power-up) |
| CPEN | in | high: pump on |
| ICP1, ICP0 | in | pump current code: k = (20 + 2 ICP1 + ICP0) / 24 |
| FRACEN | in | high: fractional mode, the pump's offset on (see [bora_cp](bora_cp.md#fractional-offset)); low: integer mode |
| P3..P0, EXT | in | division code (see [bora_div](bora_div.md)) |
| CKOEN | in | high: CKO runs; switched on whole periods |
| FB | out | the divided clock, to the logic's counter |
| CKO | out | the 4 GHz output, into the clock tree's 20 fF |
| LKW | out | the PFD's lock window, to the logic |

## Blocks

| instance | block | page |
|---|---|---|
| Xvco | ring and bias | [bora_vco](bora_vco.md) |
| Xdiv | feedback divider | [bora_div](bora_div.md) |
| Xpfd | phase-frequency detector | [bora_pfd](bora_pfd.md) |
| Xcp | charge pump | [bora_cp](bora_cp.md) |
| Xlf | loop filter | [bora_lf](bora_lf.md) |
| Xbuf | output buffer | [bora_buf](bora_buf.md) |

The nets this level makes (VCTRL, OUT, IBCP, VPRE, UP, DN) carry one wire load each.

## Measured

Transistor loop at N = 16 (`benches/pll_bench.py --loop`, the loop bench of the clean-clone CI run
of commit 626eb55, build/ci/626eb55, 2026-12-23; REF from an 80 ps ideal edge through the REF
driver, 3 ps largest step). The loop from its lock point settles at REF edge 35 at every corner:

| figure | tt | ss | ff |
|---|---|---|---|
| frequency error | -4.29 ppm | -4.69 ppm | -8.47 ppm |
| reference spur | -83.0 dBc | -81.0 dBc | -84.4 dBc |
| static phase error | -1.40 ps | -1.73 ps | -2.14 ps |
| supply power | 6.33 mW | 5.65 mW | 7.76 mW |
| model against transistors, 25 ps step | 1.26 % | 1.35 % | 2.31 % |

## Failures met

- [Loop run stopped on "timestep too small"](../notes/loop-timestep.md)
- [Loop bench: the loop run stopped at a REF edge](../notes/loop-ref-edge.md)
- [Loop bench: the run stopped at ff at the first REF edge after CKOEN rose](../notes/loop-ckoen-step-ff.md)
- [Loop bench: the first time point failed](../notes/loop-first-timepoint.md)
- [Loop run: the pump's start dumped charge](../notes/loop-start-charge.md)
- [Loop bench: the transistor loop closed from VPRE does not fit the bench's budget](../notes/loop-vpre-start.md)
- [Loop bench: ten cycles from VPRE counted 9 FB edges at ss](../notes/loop-vpre-phase.md)
- [Loop bench: the ring's frequency moved with the largest step](../notes/loop-step-frequency.md)
- [Loop bench: the loop from its lock point waited 100 cycles to settle](../notes/loop-settle-shorter.md)
- [Loop bench: at tt the loop from its lock point took 85 cycles to settle](../notes/loop-tt-slow-tail.md)
- [Loop bench: the start from rest kicked VCTRL](../notes/loop-start-kick.md)
- [Loop bench: the loop waited for CKOEN's gate](../notes/loop-ckoen-frequency.md)
