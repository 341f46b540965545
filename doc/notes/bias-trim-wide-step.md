# Bias against mismatch: a wider code step and a stronger copy pair cost temp_hold and pushing

**Failure.** With the core's copy pair at 360 fins (was 900; N3 24, 1:15 kept) and the trim legs
at 0.7 times their values (Ra3..Ra0b 140, 280, 560, 1.12k ohm; each code about 0.3 mA of core
current, was 0.2), no instance added, the mismatch mode at ss, 125 C reached cover_hi 4.936 GHz
for the worst seed (seed 15; seed 3 5.048, seed 13 5.034, seed 4 5.209; overlap 43.3 %, seed 14;
CPU 5.65 minutes against 5.71; run build/i15/v15b/runs/osc_mc_ss), but the oscillator bench at ss gave
temp_hold +1.41 % (N 17, searched at -40 C 0.735 V, code 6, held at 125 C 0.665 V) against +3.00 %
and pushing 0.296 %/% (N 18, code 8, 125 C) against 0.262 (run build/i15/v15b/runs/osc_ss; cover
1.807 .. 6.172 GHz, least overlap 54.1 %).

**Cause.** The step is about 40 % wider at every code, so the search's code can leave its target
nearer a band's edge: temp_hold falls with the overlap it draws on (70 % to 54 %). At 360 fins the
pair runs at a higher overdrive (Vsg 0.51 V against 0.32 V at ss, code 15) with Vds(Npc) about
0.21 to 0.25 V, so the copy follows vddh - VN and the copy's share of the ring current now moves
with VDD; at the lock codes that share is larger than before. The copy itself moved less: on an
own DC check of the bias and the seven stage copies with each seed's offsets (build/i15/v15b/op/mcdc.py),
a 20 mV offset on Npc moved the code-15 ring current by 3.4 % against 12.4 %, and the worst
seed's code-15 current rose from 60 % to 79 % of nominal; the VN and VP stacks (Ndn1, Nmn1,
Ndp1: 7.0, 6.1, 4.5 % per 20 mV) now set the spread.

**Fix.** Not made within this task. What is left to try: the same pair with a smaller step (legs
0.8: the own DC check puts the worst seed near 1.0 mA, about 4.6 GHz, too little margin), or the
pair at 450 fins with the legs at 0.7 (more drain headroom, the worst seed about 4.9 GHz on the DC
check), each with osc at ss for temp_hold and pushing before the mismatch bench.

**Failure (model bench at ss and ff).** At ss, 125 C the model bench took no band model either:
code 14 gave 6.0390 GHz at 0.1300 V and 6.0497 GHz at 0.1648 V (run build/i15/v15b/runs/model_ss), so
no bandwidth, phase margin or jitter figure exists at ss.  The model bench at ff, -40 C took no band model: code 15 gave
8.9286 GHz at both 0.0950 and 0.1451 V of VCTRL, so the frequency did not fall as VCTRL rose, and
every figure was printed failing (run build/i15/v15b/runs/model_ff). The standing design's ring top at ff,
-40 C is 7.51 GHz; the wider step puts code 15 near 9 GHz, where the two readings are equal (the
bench's time grid, or the control PMOS at VN about 0.44 V with little drain-source voltage, from
the own DC check at code 15: xd - VN about 35 mV). Not fixed within this task: the top at ff
has to stay within what the bench reads, which the step of this variant does not allow.
