# bora_cp: the charge pump

A cascoded pump that mirrors the bias's current I_BCP (I_ring / 20) into VCTRL at
k = (20 + 2 ICP1 + ICP0) / 24. The filter is referred to VDD and Kvco is negative, so UP sinks and
DN sources. Netlist: `spice/bora_cp.sp`; behavioural view with the same ports:
`spice/behav/bora_cp.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| UP, DN | in | from the PFD; UP sinks k I_BCP from VCTRL, DN sources it |
| EN | in | high: pump on; low: every mirror and cascode off |
| ICP1, ICP0 | in | current code (static): 20 + 2 ICP1 + ICP0 units of I_BCP / 24 |
| IBCP | in | the pump's input diode; the bias sinks I_BCP from it |
| VCTRL | out | the control voltage, into the filter |

## How it works

- The input is a wide-swing cascoded PMOS diode of 24 units (a unit is I_BCP / 24, 2 fins) at
  IBCP. A 6-unit copy of it sets NG, the gate of the NMOS sink, through an NMOS diode.
- The cascode biases NC and PC are self-biased from the mirrored current, with no bias loop
  through a cascode that it biases: NC's diode is fed by a PMOS copy of the input, PC's by an NMOS
  copy of NC. The NC and PC diodes run at 12 times the cascodes' density, for about 0.16 V on the
  NMOS mirrors and 0.17 V on the PMOS mirrors (tt, build/f/fin_tt/op).
- Each side is a fixed leg of 20 units and legs of 1 and 2 units that ICP0 and ICP1 join. Each
  leg is two 20 nm devices in series (40 nm mirrors, for k's accuracy); a code leg switches at its
  upper device's gate (NG or VSS, IBCP or VDD), with nothing in series.
- The output cascodes are the pulse switches: UP and DN move each cascode's gate between its bias
  (NC, PC) and the off rail through a 4-fin pass and a 4-fin pull device. Nothing is in series
  with the output but mirror and cascode, which keeps the control window's headroom. The cascodes
  carry 21.5 units (the middle of the code range) x 2 fins, and are rvt for low leakage into
  VCTRL at 125 C.
- The input diode's cascode carries 7/6 of the output cascodes' fins a unit, so that at its low
  Vsd the input mirror's drain tracks the output mirror's (within 6 mV, build/f/fin_*/op).
- 30 fF on NC and PC hold them while a cascode gate (about 2 fF) is switched onto them. 3 fF
  from spm to VDD evens the two sides' turn-on charge from VCTRL.
- The UP inverter's input load (8 fins) equals DN's (the two pcg devices), so the PFD sees equal
  loads.
- EN low: IBCP carries I_BCP near VDD through a 16-fin pull-up, NC goes to VSS and PC to VDD, and
  every mirror and cascode is off.

## Measured

| figure | value | run |
|---|---|---|
| k against (20 + code) / 24, tt, ss, ff, real bias | -0.55 to +0.62 % | build/f/final_tt, final_ss, final_ff |
| UP/DN mismatch, same runs | within 0.17 % | same |
| net turn-on charge a cycle at zero phase error | -0.059 fC tt, +0.012 fC ss, -0.035 fC ff | build/f/tfin_tt, tfin_ss, tfin_ff |
| same, wire load x 2 | -0.024, +0.046, -0.028 fC | build/f/qfin_w2_* |
| 90 % of each side's current after its input crosses VDD/2 | 26 to 41 ps (inside the PFD's reset overlap of 60 to 125 ps) | build/f/tfin_* |

The control window is the oscillator bench's (see [bora_vco_bias](bora_vco_bias.md#measured)).

## Failures met

- [bora_cp: a self-biased cascode loop with a zero-current solution](../notes/cp-bias-startup.md)
- [bora/window.py: the window run's second sweep started at a rail, away from its nodesets](../notes/cp-window-sweep-start.md)
- [bora_cp: lvt cascodes leaked into VCTRL at 125 C](../notes/cp-cascode-leakage.md)
- [bora_cp: EN low did not turn the source side off at high current](../notes/cp-disable-leak.md)
- [bora_cp: slow cascode-gate drive left the pump short of its current inside the reset pulse](../notes/cp-gate-drive.md)
- [bora_cp: one output cascode for all codes, and high current](../notes/cp-high-current.md)
- [bora_cp: the rescaled pump's k ran 3 to 5 % high at ss](../notes/cp-k-steps-ss.md)
- [bora_cp: a net named "pc" was the bias net "PC"](../notes/cp-node-name-clash.md)
- [bora_cp: the stacked pump's new nets have no starting values in the window deck](../notes/cp-stack-node-hints.md)
- [bora_cp: series pulse switches cost the window its headroom](../notes/cp-switch-headroom.md)
- [PFD + pump transient: "timestep too small" with REF and FB edges 5 ps apart](../notes/cp-tran-breakpoint.md)
- [bora_cp: the stacked cut drew twice the charge per cycle at zero phase error](../notes/cp-turn-on-charge.md)
- [bora/window.py: the window run's operating point and "singular matrix"](../notes/cp-window-operating-point.md)
- [Model bench: the noise part's pump run overwrote the pump sweep's folder](../notes/model-pump-folder.md)
