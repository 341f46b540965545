# bora_pfd: the phase-frequency detector

Two flip-flops with a common delayed reset give UP and DN; a sampler gives LKW, the lock window;
a third flip-flop gives OFS, the pump's fractional offset.
Netlist: `spice/bora_pfd.sp`; behavioural view with the same ports: `spice/behav/bora_pfd.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| REF | in | the reference |
| FB | in | the divided clock |
| FRACEN | in | high: fractional mode, OFS runs; low: OFS held low |
| UP | out | REF led: to the pump's UP inverter (8 fins) |
| DN | out | FB led: to the pump's DN switch drivers (8 fins) |
| OFS | out | high for about 1 ns from each FB rise while FRACEN is high: to the pump's offset inverter (8 fins) |
| LKW | out | high when the last pump pulse outlasted the reset overlap by about 100 ps; to the logic's flip-flop |

## How it works

- Each flip-flop has D = 1: a precharged node X (reset discharges it) and a node Y that the
  clock's edge discharges while X is high. A keeper holds Y between edges, for a missing FB; the
  clocked discharge has 2 fins against it.
- RST = UP . DN, delayed: a minimum NAND, 2 fF on its output (most of the delay) and three
  minimum inverters. The overlap of UP and DN leaves no dead zone; it is 60 to 125 ps over the
  corners (build/f/tfin_*).
- Lock window: pp = UP or DN (a minimum NOR and an inverter) is sampled t_reset + 100 ps after it
  rose, by a TSPC flip-flop. Its clock tracks the reset path: a replica of the reset NAND, a 4-fin
  inverter into an RC (Rwin 20 kohm x rscale, Ckd 7.5 fF x cscale) and two minimum inverters for a
  sharp edge. The replica's node starts to recover only once the clock has risen, so no pulse is
  lost, and then completes on its own; a 2-fin NMOS empties Ckd once it has, so the window holds
  at any pulse rate. The sampler's Y keeper is switched by X, not by LKW, so there is no
  hysteresis.
- The RC, not a transistor delay, sets the window: a minimum transistor charging a capacitor is
  1.7 times slower at ss (build/e/pfd/v12_ss), the reset overlap only 1.46 times. The window's
  spread over the corners is the RC's (rscale x cscale: 1.32 at ss, 0.72 at ff).
- Offset: a flip-flop as DN's, clocked by FB on its evaluating NMOS alone (its X node is the
  reset's inverse: FB is low again long before the reset ends), sets OFS; OFS's inverse discharges Cofs
  (12 fF x cscale) through Rofs (94 kohm x rscale), and two minimum inverters and a NAND with
  FRACEN reset the flip-flop, so OFS lasts the RC's 0.69 RC and a few gates: 0.72 to 1.28 ns
  over the corners, sized so that the loop's lead of FB on REF, t_off ± 2 VCO periods, sits in
  the middle of the logic's fractional lock window (0 to 2 ns; see
  [bora_cp](bora_cp.md#fractional-offset)). A 2-fin PMOS refills
  Cofs once OFS falls, so the flip-flop is released within tens of ps. FRACEN low holds it in
  reset, its clocked NMOS off over a floating source. A dummy copy of that NMOS and its
  neighbours, held so, loads REF as FB is loaded.

## Measured

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| LKW turns high at a phase error of (either sign, 4 ns period) | 97.5 ps | 132.5 to 134.5 ps | 68.6 to 69.4 ps | build/e/pfd/fx_tt, fx_ss, fx_ff |
| the same at a 1.2 ns period | within 1 ps | within 1 ps | within 1 ps | build/e/pfd/bis6_* |
| the NOR's load on the reset path | +1.1 ps | | | build/e/pfd/fx_tt against old_tt2 |

Behavioural view: XSPICE flip-flops with a reset delay tdr = 40 ps and a window tw = 100 ps
beyond the reset overlap; its LKW read low at 98 ps and high at 102 ps (build/e/pfd/behav5_tt).
The window buffer's fall is 50 ps later than its rise, so no pulse is lost.

Integer mode (FRACEN low), PFD and pump against the cells before the offset (pfd_deck, code 1,
I_BCP 47 uA): t_reset 85.541 to 85.538 ps at tt, 125.236 to 125.232 ps at ss, 59.832 to 59.836
ps at ff; the pump's 50 % and 90 % turn-on within 0.2 ps; the net charge a cycle at zero error
-0.060 to -0.013 fC at tt, -0.025 to -0.028 fC at ss, -0.035 to +0.034 fC at ff (up to 1.7 ps
of the pump's 41 uA), build/base/int_* against build/d4/int_*. The loop bench's static phase
error: see [bora_cp](bora_cp.md#measured). The offset itself: see
[bora_cp](bora_cp.md#fractional-offset).

## Failures met

- [bora_pfd: the lock window read high at 40 ps, then spread, then drifted](../notes/pfd-lock-window.md)
- [PFD bench: the transient stopped on "timestep too small" above 2 ps at ff](../notes/pfd-bench-timestep.md)
- [PFD + pump transient: "timestep too small" with REF and FB edges 5 ps apart](../notes/cp-tran-breakpoint.md)
- [PFD bench: the bisection run idled through most of each reference period](../notes/pfd-bisection-period.md)
- [PFD bench: the charge-curve run read the offset as 5 ns](../notes/pfd-frac-start.md)
- [bora_pfd behavioural view: the offset's end on the PFD's reset stopped the run](../notes/pfd-behav-offset-timestep.md)
- [the fractional offset's one-shot: an RC against the ring's period](../notes/cp-offset-rc-spread.md)
- [bora_cp: an offset timer on the pump's current tracked the ring's period but not its own mismatch](../notes/cp-offset-timer-mismatch.md)
