* bora_buf: output buffer, gated by CKOEN on whole periods
.subckt bora_buf VDD VSS IN CKOEN OUT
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
NNt2 s   inb mb  VSS nmos_lvt l=20n nfin=2     $ slave gate, open while IN is low
NPt2 s   IN  mb  VDD pmos_lvt l=20n nfin=2
NNs1 en  s   VSS VSS nmos_lvt l=20n nfin=4     $ drives the NAND's enable devices (58 fins) within IN's low half
NPs1 en  s   VDD VDD pmos_lvt l=20n nfin=4
NNs2 s   en  VSS VSS nmos_rvt l=20n nfin=1     $ weak feedback
NPs2 s   en  VDD VDD pmos_rvt l=20n nfin=1
*
* ---- mid = NAND(IN, en) ----
NPg1 mid IN  VDD VDD pmos_lvt l=20n nfin=12    $ CKO's fall as fast as an ungated buffer's
NPg2 mid en  VDD VDD pmos_lvt l=20n nfin=2     $ holds mid high while gated
NNg1 mid IN  g1  VSS nmos_lvt l=20n nfin=14    $ IN sees 26 fins here and 6 in the retiming
NNg2 g1  en  VSS VSS nmos_lvt l=20n nfin=56    $ 4x IN's device: the stack's drop falls on IN's
*
* ---- output stage into the clock tree's 20 fF ----
NNo  OUT mid VSS VSS nmos_lvt l=20n nfin=48    $ effort 4 from mid; PMOS one fin more per 10 for even edges
NPo  OUT mid VDD VDD pmos_lvt l=20n nfin=53
*
* ---- wire load on every local net ----
Cw_inb inb VSS {cwire*cscale}
Cw_m   m   VSS {cwire*cscale}
Cw_mb  mb  VSS {cwire*cscale}
Cw_s   s   VSS {cwire*cscale}
Cw_en  en  VSS {cwire*cscale}
Cw_g1  g1  VSS {cwire*cscale}
Cw_mid mid VSS {cwire*cscale}
.ends bora_buf
