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
| OFS | in | from the PFD (fractional mode): the offset sink, k I_BCP more, from OFS's rise for the timer's 3.7 ring periods |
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
- OFS drives an offset sink of its own: a copy of the UP sink's legs (the same fins, NG and
  code gates) and cascode switch (NNo), through a NAND of OFS and the timer (UP's inverter's
  devices, the NMOS in series). Its current adds to UP's and DN's and scales with the ICP code
  as theirs. OFS low (integer mode) leaves it idle.
- The offset timer ends the sink's pulse, not the PFD's OFS (longer at every corner): from OFS's
  rise a one-unit leg on NG (I_BCP / 24) drains Cot, the gates of 45 NMOS and 60 PMOS fins (as
  the ring's nodes, 260:340, about 7 fF), through a switch; two minimum inverters end the pulse
  when Cot reaches their threshold. I_BCP is I_ring / 20 and the ring's current tracks its
  frequency (I_BCP x T_vco 10.4 to 13.8 fC over the corners, within ±1.5 % over 3.5 to 4.5 GHz
  at each: the committed corner files), and Cot is gates as the ring's load is, so the pulse is
  about 3.7 ring periods at every corner and target. A 2-fin PMOS refills Cot while OFS is low;
  with FRACEN low OFS stays low, Cot full and the leg's switch off: no current.

## Measured

| figure | value | run |
|---|---|---|
| k against (20 + code) / 24, tt, ss, ff, real bias | -0.55 to +0.62 % | build/f/final_tt, final_ss, final_ff |
| UP/DN mismatch, same runs | within 0.17 % | same |
| net turn-on charge a cycle at zero phase error | -0.059 fC tt, +0.012 fC ss, -0.035 fC ff | build/f/tfin_tt, tfin_ss, tfin_ff |
| same, wire load x 2 | -0.024, +0.046, -0.028 fC | build/f/qfin_w2_* |
| 90 % of each side's current after its input crosses VDD/2 | 26 to 41 ps (inside the PFD's reset overlap of 60 to 125 ps) | build/f/tfin_* |

The control window is the oscillator bench's (see [bora_vco_bias](bora_vco_bias.md#measured)).

Integer mode (OFS low): the PFD and pump's edges as before within 0.3 ps, but the net charge a
cycle at zero error moved by up to 0.069 fC, 1.7 ps of the pump's current (see
[bora_pfd](bora_pfd.md#measured)), and the idle offset sink's cascode adds drain leakage on
VCTRL: the net leakage with both sides off at 125 C, 0.35 V went from +23.7 to +12.4 nA
(build/leak/l2_old, l2_ungated). The loop bench's static phase error went from -2.26 to
-1.39 ps at tt (build/l_tt_base against build/l_tt2) and from -0.99 to -1.89 ps at ss
(build/l_ss, with the first form of the PFD's offset flip-flop); the row is 10 ps at ss.

## Fractional offset

FRACEN high: OFS sinks k I_BCP for the timer's pulse from each FB rise, so the loop settles with
FB leading REF by t_off, the PFD's own pulses all on the FB-leads side (DN then sources while the
offset sinks, within the same cycle). For the model it acts as a REF-leads pump pulse of width
t_off at the pump's own current, added to the PFD's at every error, timed from FB's rise (not
REF's). Charge a cycle against FB's rise less REF's (-2 to +0.5 ns in 0.25 ns steps; bora.pfd
--frac, code 1, VCTRL held at 0.34 V x VDD / 0.7 V or at the control window's ends with --vc,
I_BCP of the corner's 3.5 and 4.5 GHz points with --ibcp, from the corner files' bands):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| I_BCP at 3.5, 4.5 GHz | 39.9, 52.6 uA | 36.2, 48.6 uA | 47.5, 62.0 uA | model/corners (bands) |
| t_off at 3.5 GHz: VCTRL low, mid, high | 949.1, 1055.4, 1155.9 ps | 890.3, 998.1, 1123.7 ps | 981.9, 1073.9, 1170.3 ps | build/tk/m_tt, m_ss, m_ff (pfd_frac*_ib39.9u, 36.2u, 47.5u) |
| t_off at 4.5 GHz: VCTRL low, mid, high | 721.0, 823.2, 927.3 ps | 664.2, 769.6, 897.6 ps | 750.9, 839.8, 941.7 ps | same (_ib52.6u, 48.6u, 62u) |
| t_off / T_vco, mid-window, 3.5 and 4.5 GHz | 3.69, 3.70 | 3.49, 3.46 | 3.76, 3.78 | |
| lead's margins to 0 and 2 ns, 3.5 GHz (±571 ps) | 378, 273 ps | 319, 305 ps | 411, 258 ps | window's low and high end |
| the same, 4.5 GHz (±444 ps) | 277, 628 ps | 220, 658 ps | 307, 614 ps | same |
| the same at mid-window, 3.5 / 4.5 GHz | 484, 373 / 379, 732 ps | 427, 431 / 325, 786 ps | 502, 355 / 395, 716 ps | |
| slope over the FB-leads side, mid-window, 3.5 / 4.5 GHz | 34.76 / 45.86 uA | 31.66 / 42.43 uA | 41.39 / 54.00 uA | |
| largest departure from a line (0 to 2 ns FB lead), any of the six | 2.1 ps | 10.8 ps | 4.1 ps | |
| t_off at I_BCP 47 uA, mid-window (the model bench's run) | 906.8 ps | 797.4 ps | 1082.7 ps | build/tk/d_tt, d_ss, d_ff |

The leads keep 220 ps or more from each edge of the logic's fractional lock window (FB ahead of
REF by 0 to 2 ns) over the corners, the control window's ends and 3.5 to 4.5 GHz, and 258 ps or
more at 3.5 GHz, where the modulator's ±2 periods are widest; at mid-window, 325 ps or more. The
RC one-shot that came before it (Rofs 94 kohm in the PFD, the RC's pulse setting t_off) kept 144
ps at mid-window and left the window by 44 ps at ss's high end (build/fb; note "The fractional
offset's one-shot: an RC against the ring's period"). What is left is the balance's move over
the control window, -14 to +17 %: the ratio of the offset sink's current to DN's source. The model
bench measures t_off at its corner at I_BCP 47 uA (one run) into Blocks: Pfd.t_off and the
FracPump table; the model's loop scales that width as the timer does, by the table's I_BCP
over I_BCP at each FB edge's VCTRL.

Behavioural view: the timer is a node charged at I_BCP / 42.6 fC per volt from OFS's rise, the
sink off past 1 V (tt's charge); on the behavioural PFD and pump it reads t_off 1066.4 and 810.6
ps at tt's 3.5 and 4.5 GHz I_BCP (build/tk/behav: pfd_frac_ib39.9u, _ib52.6u), against the
cell's 1055.4 and 823.2 ps.

Integer mode (FRACEN low), PFD and pump, net charge a cycle at zero error against the cells
before the timer (same deck and reading): +0.013 to -0.001 fC at tt, +0.007 to +0.005 fC at ss,
-0.034 to -0.022 fC at ff (build/int/main_* against build/int/new_*). The timer adds 4 fins of
gate on NG (of about 250) and nothing on VCTRL. The model bench's charge-curve run has the same
timepoints (26512 at tt) and 1.3 % more iterations, and takes about 13 % more CPU for the 14
devices (72.8 against 64.3 s side by side on a loaded machine; build/tk/ru_d_tt,
ru_cpu_fb_tt).

Ripple budget (hand estimate, doc/frac_ripple.py, until a transistor loop runs in fractional
mode): the pump's line at fref through the filter (open loop) and the spur as narrow-band FM, at
the largest Kvco x Icp of the lock points at N = 14 to 18 and ICP code 3 (N = 18 at every
corner), on the runs at each corner's 4.5 GHz I_BCP (build/tk/rip45: the m_* runs at mid-window
and the integer runs build/int/new_*). The built offset's line is its transistor runs' cycles
weighted by a 16-bit MASH 1-1-1's phase (dithered, fraction 0.3, -1.9 to +1.95 VCO periods, in
time at N = 14's period); the DC bleed and a charge from REF's edge are the same charge in closed
form. The integer column is from the runs at I_BCP 47 uA (build/tk/rip47), where the pump's
current matches the integer run's.

| corner | t_off | worst point: N, Kvco, Icp | Z(fref) | DC bleed | charge from REF's edge | offset from FB's edge (built) | integer mode |
|---|---|---|---|---|---|---|---|
| tt | 823 ps | 18, 3.40 GHz/V, 50.4 uA | 148 ohm | 2.86 mV, -34.2 dBc | 3.74 mV, -31.9 dBc | 0.169 mV, -58.8 dBc | 0.003 mV, -93.8 dBc |
| ss | 770 ps | 18, 2.42 GHz/V, 46.5 uA | 134 ohm | 2.26 mV, -39.2 dBc | 2.92 mV, -37.0 dBc | 0.150 mV, -62.8 dBc | 0.007 mV, -90.0 dBc |
| ff | 840 ps | 18, 4.00 GHz/V, 59.7 uA | 164 ohm | 3.82 mV, -30.3 dBc | 4.96 mV, -28.0 dBc | 0.208 mV, -55.6 dBc | 0.003 mV, -91.3 dBc |

The row is -32 dBc. Budget for the fractional reference spur: the offset's line at most 0.2 mV on
VCTRL (-56 dBc); what the transistor loop adds (the filter's own ripple, supply) is to be read
from its run. At ff the built offset's line is 0.208 mV, 4 % over that budget (the RC one-shot's
shorter 716 ps gave 0.194 mV): a longer offset carries more of the line; the spur, -55.6 dBc, is
far under the row.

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
- [bora_cp: a fixed charge from REF's edge through the UP switch gave a larger reference line than a DC bleed](../notes/cp-offset-ref-edge.md)
- [bora_cp: the idle offset sink moved the integer loop's static phase error by about 0.9 ps](../notes/cp-offset-integer-spe.md)
- [the fractional offset's one-shot: an RC against the ring's period](../notes/cp-offset-rc-spread.md)
