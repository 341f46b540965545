* bora_cp, behavioural view: the charge pump.
* Ports as the transistor cell: VDD VSS UP DN EN ICP1 ICP0 IBCP VCTRL.
* Equations: the bias sinks I_BCP from IBCP; this view takes it through a 0 V sense source from a
* 1 kohm load to VDD (IBCP sits near VDD - 50 mV). Icp = k * I_BCP with k = (3 + code)/4,
* code = ICP[1:0]. UP sinks Icp from VCTRL and DN sources it (the loop's sign is swapped here,
* since Kvco is negative). Each switch follows its input smoothly about VDD/2; EN gates both.
* The output stays ideal (no window edge) up to 50 mV from either rail.
.subckt bora_cp VDD VSS UP DN EN ICP1 ICP0 IBCP VCTRL
Vsen VDD ib_s 0
Rin ib_s IBCP 1k
Bk kk 0 V = (3 + (v(ICP1)>0.5*v(VDD) ? 2 : 0) + (v(ICP0)>0.5*v(VDD) ? 1 : 0))/4
+ * (v(EN)>0.5*v(VDD) ? 1 : 0)
Bup VCTRL VSS I = v(kk)*i(Vsen) / (1+exp(-(v(UP)-0.5*v(VDD))/0.02))
+ * (1-exp(-max(v(VCTRL)-v(VSS),0)/0.05))
Bdn VDD VCTRL I = v(kk)*i(Vsen) / (1+exp(-(v(DN)-0.5*v(VDD))/0.02))
+ * (1-exp(-max(v(VDD)-v(VCTRL),0)/0.05))
.ends bora_cp
