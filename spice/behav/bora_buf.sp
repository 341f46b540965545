* bora_buf, behavioural view: the output buffer (non-inverting), about 7 ps edges into 20 fF.
* Ports as the transistor cell: VDD VSS IN OUT. The input presents 1.2 fF, as the transistor
* buffer's at tt.
.subckt bora_buf VDD VSS IN OUT
Cin IN VSS 1.2f
Bb nb VSS V = v(VSS) + (v(VDD)-v(VSS))/(1+exp(-(v(IN)-0.5*(v(VDD)+v(VSS)))/0.01))
Rb nb OUT 250
.ends bora_buf
