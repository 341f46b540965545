* bora_cp: charge pump, behavioural view
.subckt bora_cp VDD VSS UP DN OFS EN ICP1 ICP0 IBCP VCTRL
Vsen VDD ib_s 0                                    $ senses I_BCP
Rin ib_s IBCP 1k                                   $ input load: IBCP about 50 mV below VDD
Bk kk 0 V = (20 + (v(ICP1)>0.5*v(VDD) ? 2 : 0) + (v(ICP0)>0.5*v(VDD) ? 1 : 0))/24
+ * (v(EN)>0.5*v(VDD) ? 1 : 0)                     $ k = (20 + code)/24, 0 with EN low
Bup VCTRL VSS I = v(kk)*i(Vsen) / (1+exp(-(v(UP)-0.5*v(VDD))/0.02))
+ * (1-exp(-max(v(VCTRL)-v(VSS),0)/0.05))          $ UP sinks k*I_BCP
Bdn VDD VCTRL I = v(kk)*i(Vsen) / (1+exp(-(v(DN)-0.5*v(VDD))/0.02))
+ * (1-exp(-max(v(VDD)-v(VCTRL),0)/0.05))          $ DN sources k*I_BCP
Bof VCTRL VSS I = v(kk)*i(Vsen) / (1+exp(-(v(OFS)-0.5*v(VDD))/0.02))
+ * (1-exp(-max(v(VCTRL)-v(VSS),0)/0.05))          $ OFS sinks k*I_BCP too (the offset's own legs)
.ends bora_cp
