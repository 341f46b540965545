# bora_buf: the output buffer

Drives the ring's output into the clock tree's 20 fF, gated by CKOEN on whole periods. Netlist:
`spice/bora_buf.sp`; behavioural view with the same ports: `spice/behav/bora_buf.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| IN | in | the ring's output |
| CKOEN | in | high: OUT follows IN; taken and released on whole periods |
| OUT | out | CKO, into the clock tree's 20 fF |

## How it works

- CKOEN is retimed on IN by a master-slave latch: taken while IN is high, passed on while IN is
  low, so en changes only while IN is low and the gate passes whole pulses only.
- The master's inverter has 3 fins, to override the slave's feedback through its gate (1 fin
  could not). Both latches have weak 1-fin rvt feedback.
- mid = NAND(IN, en). IN's PMOS has 12 fins for CKO's fall; en's PMOS (2 fins) holds mid high
  while gated. en's NMOS is 4 times IN's, so the stack's drop falls on IN's device.
- The output stage (48 fins NMOS, 53 PMOS) has an effort of 4 from mid; the PMOS carries one fin
  more per 10 for even edges.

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

## Failures met

- [bora_buf: the gate never closed](../notes/buf-gate-feedback.md)
- [Buffer bench: the operating point logged a singular matrix](../notes/buf-op-singular.md)
- [Loop bench: the loop waited for CKOEN's gate](../notes/loop-ckoen-frequency.md)
