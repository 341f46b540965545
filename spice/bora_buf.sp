* bora_buf: output buffer, gated by CKOEN on whole periods and held low by EN low
.subckt bora_buf VDD VSS IN CKOEN EN OUT
*
* ---- EN low: the gate low (a NOR at the slave's output) and the master reset ----
NNe  enb EN  VSS VSS nmos_lvt l=20n nfin=1     $ EN's complement: static, drives 14 fins
NPe  enb EN  VDD VDD pmos_lvt l=20n nfin=1
*
* ---- CKOEN retimed on IN: taken while IN is high, passed on while IN is low ----
NNi  inb IN  VSS VSS nmos_lvt l=20n nfin=1     $ IN's complement for the gates' PMOS halves
NPi  inb IN  VDD VDD pmos_lvt l=20n nfin=1
NNt1 m   IN  CKOEN VSS nmos_lvt l=20n nfin=2   $ master gate, open while IN is high
NPt1 m   inb CKOEN VDD pmos_lvt l=20n nfin=2
NNm1 mb  m   VSS VSS nmos_lvt l=20n nfin=3     $ 3 fins: overrides the slave's feedback through its gate
NPm1 mb  m   VDD VDD pmos_lvt l=20n nfin=3     $ (1 fin could not)
NNm2 m   mb  VSS VSS nmos_rvt l=20n nfin=1     $ weak feedback: the master regenerates once IN falls
NPm2 m   mb  VDD VDD pmos_rvt l=20n nfin=1
NNr  m   enb VSS VSS nmos_lvt l=20n nfin=2     $ EN low: m low (CKOEN low taken), so the gate opens after EN only through CKOEN; 2 lvt fins overcome the 1-fin rvt feedback
NNt2 s   inb mb  VSS nmos_lvt l=20n nfin=2     $ slave gate, open while IN is low
NPt2 s   IN  mb  VDD pmos_lvt l=20n nfin=2
* gt = NOR(s, enb): the slave's output, low while EN is low whatever s holds
NNs1 gt  s   VSS VSS nmos_lvt l=20n nfin=4     $ drives the NAND's enable devices (58 fins) within IN's low half
NNs3 gt  enb VSS VSS nmos_lvt l=20n nfin=4     $ EN low: gt low, no ratio against any device
NPs1 gt  s   ps  VDD pmos_lvt l=20n nfin=8     $ the 4-fin PMOS doubled in a stack of two: gt's rise as before
NPs3 ps  enb VDD VDD pmos_lvt l=20n nfin=8
NNs2 s   gt  VSS VSS nmos_rvt l=20n nfin=1     $ weak feedback
NPs2 s   gt  VDD VDD pmos_rvt l=20n nfin=1
*
* ---- mid = NAND(IN, gt) ----
NPg1 mid IN  VDD VDD pmos_lvt l=20n nfin=12    $ CKO's fall as fast as an ungated buffer's
NPg2 mid gt  VDD VDD pmos_lvt l=20n nfin=2     $ holds mid high while gated
NNg1 mid IN  g1  VSS nmos_lvt l=20n nfin=14    $ IN sees 26 fins here and 6 in the retiming
NNg2 g1  gt  VSS VSS nmos_lvt l=20n nfin=56    $ 4x IN's device: the stack's drop falls on IN's
*
* ---- output stage into the clock tree's 20 fF ----
NNo  OUT mid VSS VSS nmos_lvt l=20n nfin=48    $ effort 4 from mid; PMOS one fin more per 10 for even edges
NPo  OUT mid VDD VDD pmos_lvt l=20n nfin=53
*
* ---- wire load on every local net ----
Cw_enb enb VSS {cwire*cscale}
Cw_inb inb VSS {cwire*cscale}
Cw_m   m   VSS {cwire*cscale}
Cw_mb  mb  VSS {cwire*cscale}
Cw_s   s   VSS {cwire*cscale}
Cw_ps  ps  VSS {cwire*cscale}
Cw_gt  gt  VSS {cwire*cscale}
Cw_g1  g1  VSS {cwire*cscale}
Cw_mid mid VSS {cwire*cscale}
.ends bora_buf
