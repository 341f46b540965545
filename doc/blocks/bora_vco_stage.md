# bora_vco_stage: one stage of the ring

A current-starved inverter; seven of them make the ring of [bora_vco](bora_vco.md), and
[bora_vco_bias](bora_vco_bias.md) sets their starving current. Netlist:
`spice/bora_vco_stage.sp`; behavioural view with the same ports:
`spice/behav/bora_vco_stage.sp` (written by `spice/behav/gen_ring_views.py`).

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| IN | in | the previous stage's output |
| OUT | out | to the next stage |
| VP, VN | in | gates of the starving PMOS and NMOS, from the bias |

## Sizes

- The inverter (260 fins NMOS, 340 PMOS) is wide, so that the node is about 50 fF (a fin's gate
  is about 0.07 fF) and the ring runs near 4 GHz on about 0.94 mA: lightly starved, for noise. It
  drops little of the 0.665 V headroom at ss.
- Each starving device is two 20 nm devices in series, a 40 nm channel, since the kit is fitted
  at 20 nm only.
- Starving NMOS 300 fins, 1:3 with the bias's VN stack; starving PMOS 400 fins (a PMOS fin
  carries about 0.77 times an NMOS fin's current), 1:3 with the bias's VP stack. With 200 and 260
  fins pushing at ss reached +0.41 %/%, since the bias's stacks ran short of headroom
  (build/dev/ring/osc_ss, 2026-12-20).

## Behavioural view

The pull-down current is TN(VN) and the pull-up 2 TP(VDD - VP): TN and TP are the I-V tables of
two diode-connected stacks that the generator sweeps at tt, 25 C, at a stage's density (the NMOS
stack as a stage's, 300 fins; the PMOS stack half a stage's, 200 fins). So the view reads the
transistor bias's VP and VN, and the bias's behavioural view gives VP and VN that the
transistor stage reads the same way. The input steers between the two currents with a tanh about
VDD/2, and each side fades out within about 40 mV of its rail. cst = 47.4 fF is the node's
capacitance; with the bias's view it puts the ring near 4 GHz at code 7 at VPRE. A 40 kohm
resistor to each rail (20 kohm to mid-supply, at most 17.5 uA at a rail, under 2 % of a stage's
current) stands for the starving devices' output conductance.

The ring's operating point on these views met a singular matrix in the direct Newton step from
.ic (build/dev/lead/bring2/codes), and with only a 1 Mohm output path (build/dev/lead/bring2).
gmin stepping from the start finds it cleanly, so the view sets `.option noopiter`, and any deck
that includes it skips the direct step.

## Failures met

- [Ring stage: starving devices short of headroom at ss](../notes/vco-stage-headroom.md)
- [Behavioural ring did not reach an operating point](../notes/behav-ring-start.md)
