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
| OFS | in | from the PFD (fractional mode): the offset sink, k I_BCP more, while high |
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
  code gates) and cascode switch (NNo), through an inverter as UP's. Its current adds to UP's
  and DN's and scales with the ICP code as theirs. OFS low (integer mode) leaves it idle.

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

FRACEN high: OFS sinks k I_BCP for a fixed time from each FB rise, so the loop settles with FB
leading REF by t_off, the PFD's own pulses all on the FB-leads side (DN then sources while the
offset sinks, within the same cycle). For the model it acts as a REF-leads pump pulse of width
t_off at the pump's own current, added to the PFD's at every error, timed from FB's rise (not
REF's). Charge a cycle against FB's rise less REF's (-2 to +0.5 ns in 0.25 ns steps; bora.pfd
--frac, code 1, I_BCP 47 uA, VCTRL held at 0.34 V x VDD / 0.7 V):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| t_off (FB lead at zero charge) | 979.4 ps | 1284.8 ps | 715.7 ps | build/fb/tt, ss, ff (pfd_frac) |
| slope over the FB-leads side | 40.89 uA | 41.02 uA | 40.94 uA | same |
| largest departure from a line (0 to 2 ns FB lead) | 2.4 ps | 4.0 ps | 1.7 ps | same |
| FB lead over the modulator's ±2 periods at 3.5 GHz | 0.41 to 1.55 ns | 0.71 to 1.86 ns | 0.14 to 1.29 ns | |
| margins to 0 and 2 ns at 3.5 GHz (at 4.5 GHz: ±444 ps) | 408, 449 ps | 713, 144 ps | 144, 713 ps | |
| t_off at the window's ends (VCTRL low, high) | 867.6, 1089.4 ps | 1119.1, 1472.6 ps | 650.7, 782.5 ps | build/fb/tt, ss, ff (pfd_frac_vc*: 0.1025, 0.57; 0.125, 0.505; 0.0925, 0.6275 V) |
| margins to 0 and 2 ns there, 3.5 GHz | 296, 339 ps | 548, -44 ps | 79, 646 ps | |
| t_off at ICP codes 0 and 3 (slopes 39.02, 44.63 uA; Rofs 100 kohm) | 1035.2, 1040.7 ps | | | build/d4/frac_tt/pfd_frac_icp0, icp3 |

t_off is the RC's (rscale x cscale: 0.72 at ff, 1.32 at ss) and a few gates. Rofs is 94 kohm so
that ff's and ss's t_off add to 2 ns: the lead t_off ± 2 VCO periods (±571 ps at N = 14, 3.5 GHz)
then sits in the middle of the logic's fractional lock window (FB ahead of REF by 0 to 2 ns,
REF's low half), 144 ps from each edge at mid-window. At the control window's ends the balance
moves by the ratio of the offset sink's current to DN's source (the slopes above): the lead at
ss's high end leaves the window by 44 ps at N = 14, and ff's low end keeps 79 ps. At the corners'
own lock points (the model's search: VCTRL 0.28 to 0.35 V at ss, 0.34 to 0.40 V at ff) the
margins are 118 ps or more (interpolated on the runs above). An RC one-shot cannot widen this:
its spread over the corners (1.8x) fills the window (note "The fractional offset's one-shot: an
RC against the ring's period"). A timer in the pump that tracked the ring's period (a one-unit leg
on NG into MOS-gate capacitance) kept 220 ps or more over the corners, the window's ends and 3.5
to 4.5 GHz, but one instance's 20 mV threshold offset moved its t_off by +25 / -13 % at tt, about
as much as the margins it gained; it was not kept (note "bora_cp: an offset timer on the pump's
current tracked the ring's period but not its own mismatch").
The model bench measures t_off at its corner (one run, about 35 to 40 CPU-s) into Blocks: Pfd.t_off
and the FracPump table.

Ripple budget (hand estimate, doc/frac_ripple.py on build/fb, the integer column from build/d4/rip
as FRACEN low leaves Rofs idle, until a transistor loop runs in fractional mode): the pump's line
at fref through the filter (open loop) and the spur as narrow-band FM, at the largest Kvco x Icp of the lock points at N = 14 to 18 and ICP code 3. The
built offset's line is its transistor runs' cycles weighted by a 16-bit MASH 1-1-1's phase
(dithered, fraction 0.3, -1.9 to +1.95 VCO periods at N = 14); the DC bleed and a charge from
REF's edge are the same charge in closed form.

| corner | t_off | worst point: N, Kvco, Icp | Z(fref) | DC bleed | charge from REF's edge | offset from FB's edge (built) | integer mode |
|---|---|---|---|---|---|---|---|
| tt | 979 ps | 18, 3.40 GHz/V, 50.4 uA | 148 ohm | 3.3 mV, -33.0 dBc | 4.9 mV, -29.6 dBc | 0.157 mV, -59.5 dBc | 0.003 mV, -93.2 dBc |
| ss | 1285 ps | 18, 2.42 GHz/V, 46.5 uA | 134 ohm | 3.37 mV, -35.8 dBc | 6.02 mV, -30.7 dBc | 0.131 mV, -64.0 dBc | 0.007 mV, -89.9 dBc |
| ff | 716 ps | 18, 4.00 GHz/V, 59.7 uA | 164 ohm | 3.32 mV, -31.5 dBc | 3.8 mV, -30.3 dBc | 0.194 mV, -56.2 dBc | 0.005 mV, -88.8 dBc |

The row is -32 dBc. Budget for the fractional reference spur: the offset's line at most 0.2 mV on
VCTRL (-56 dBc); what the transistor loop adds (the filter's own ripple, supply) is to be read
from its run.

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
- [bora_cp: an offset timer on the pump's current tracked the ring's period but not its own mismatch](../notes/cp-offset-timer-mismatch.md)
