# bora_buf: the output buffer

Drives the ring's output into the clock tree's 20 fF, gated by CKOEN on whole periods, and held
low while EN is low. Netlist:
`spice/bora_buf.sp`; behavioural view with the same ports: `spice/behav/bora_buf.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| IN | in | the ring's output |
| CKOEN | in | high: OUT follows IN; taken and released on whole periods |
| EN | in | the ring's enable: low holds OUT low at once, whatever the latch holds or IN does, and resets the retiming to CKOEN low; high: the buffer as above |
| OUT | out | CKO, into the clock tree's 20 fF |

## How it works

- CKOEN is retimed on IN by a master-slave latch: taken while IN is high, passed on while IN is
  low, so the gate net gt changes only while IN is low and the gate passes whole pulses only.
- The master's inverter has 3 fins, to override the slave's feedback through its gate (1 fin
  could not). Both latches have weak 1-fin rvt feedback.
- mid = NAND(IN, gt). IN's PMOS has 12 fins for CKO's fall; gt's PMOS (2 fins) holds mid high
  while gated. gt's NMOS is 4 times IN's, so the stack's drop falls on IN's device.
- The output stage (48 fins NMOS, 53 PMOS) has an effort of 4 from mid; the PMOS carries one fin
  more per 10 for even edges.
- EN: with the ring stopped the latch is not clocked and keeps its power-up state, so EN acts on
  its own. A 1-fin inverter makes enb. The slave's output inverter is a NOR, gt = NOR(s, enb):
  enb's NMOS (4 fins) pulls gt low with no ratio against any device, and the 4-fin PMOS is now two
  8-fin PMOS in a stack, so gt rises as before. An NMOS of 2 lvt fins on the master's node m
  (against its 1-fin rvt feedback) takes CKOEN low into the master while EN is low, so that after
  EN rises the gate opens only through CKOEN: without it, with IN low while EN was low, the
  master's open state reached the slave and passed IN's first pulse.
- EN enters away from IN: IN's load, the NAND and the output stage are as they were. EN's fall
  closes the gate at once, not on a whole period, so a pulse in flight can be cut (the logic
  lowers CKOEN on the same REF edge as EN).

## Measured

At tt (build/e/buf/final_tt_ng, against the ungated buffer build/e/buf/old_tt_ng):

| figure | value |
|---|---|
| CKO fall into 20 fF | 6.8 ps (6.7 ps before the gate) |
| CKO rise into 20 fF | 7.2 ps |
| IN's load | 26 fins in the NAND and 6 in the retiming: +0.26 fF against the ungated buffer; 1.7 fF in all (the behavioural view's cin) |

The gate passed whole pulses only at every phase of CKOEN that was tried (0.5 % steps of a
period, and 0.05 % steps across the latch's critical instant) at tt, ss and ff at 4.5 GHz, and at
ss at 3.5 GHz (build/e/buf/sw45_*, fine45_*, sw35_ss).

### EN (build/h2)

With EN high the buffer at 4 GHz is HEAD's to 0.001 ps and 0.01 uW (bora.divspeed's buffer run
at VDD and VDD x (1 ± 2 %), build/h2/buf_new_tt, ss, ff against the buffer without EN,
build/h2/buf_old_tt, ss, ff):

| corner | CKO rise / fall (20-80 %) | delay IN to CKO | delay's supply slope | IN's load |
|---|---|---|---|---|
| tt | 7.21 / 6.75 ps | 13.28 ps | -16.5 ps/V | 1.39 fF |
| ss | 11.41 / 10.19 ps | 17.67 ps | -23.8 ps/V | 1.21 fF |
| ff | 4.86 / 4.79 ps | 10.44 ps | -11.8 ps/V | 1.66 fF |

CKOEN stepped at 20 phases of a 4.5 GHz IN gave 6 whole pulses for 6 periods at each, with no
runt, as before (build/h2/sw_new_tt, ss, ff against sw_old_tt, ss, ff); EN stepped at 20 phases
with CKOEN high gave 9 or 10 whole pulses and no runt (build/h2/swen_new_tt, ss, ff).

The CKO gate bench (`benches/cko_gate_bench.py`, signoff bench "gate", the project's own row
early_cko, at most 0 pulses): bora_pll from power-up with EN low for 1 ns, the latch preset open
and the stopped ring's output low; a BIAS compressed to 2.5 ns; the loop closed for 2 ns; CKOEN's
rise and 2 ns after it. 0.18 to 0.28 CPU-minutes of ngspice a corner.

| corner | early_cko_pulses | CKO before CKOEN, at most | CKO / IN pulses in 1.95 ns after CKOEN | run |
|---|---|---|---|---|
| tt | 0 | 0.0080 VDD | 6 / 7 | build/h2/gate_tt |
| ss | 0 | 0.0067 VDD | 4 / 5 | build/h2/gate_ss |
| ff | 0 | 0.0096 VDD | 8 / 9 | build/h2/gate_ff |

The buffer without EN wired prints 1 at each corner (build/h2/old_gate_tt, ss, ff), and so does
the buffer without the master's reset (build/h2/noreset_gate_tt, ss, ff). The buffer alone, its
latch's storage preset open, with IN held low, at mid-rail or high while EN is low, gave no pulse
on OUT at tt, ss and ff (build/h2/enchk2_new_tt, ss, ff).

## Failures met

- [bora_buf: the gate never closed](../notes/buf-gate-feedback.md)
- [Buffer bench: the operating point logged a singular matrix](../notes/buf-op-singular.md)
- [Loop bench: the loop waited for CKOEN's gate](../notes/loop-ckoen-frequency.md)
- [bora_buf: CKO with EN low](../notes/buf-en-gate.md)
- [bora_buf: the new port EN was the gate's own net](../notes/buf-en-port-name.md)
