* bora_cp: charge pump
.subckt bora_cp VDD VSS UP DN OFS EN ICP1 ICP0 IBCP VCTRL
*
* ---- input: wide-swing cascoded PMOS diode at IBCP (24 units; a unit is I_BCP/24) ----
NPina tin   IBCP VDD  VDD pmos_lvt l=20n nfin=48  $ 24 units x 2 fins: 1.04 uA/fin at 50 uA
NPinb ia    IBCP tin  VDD pmos_lvt l=20n nfin=48  $ stacked: 40 nm mirrors, for k's accuracy
NPinc IBCP  PC   ia   VDD pmos_rvt l=20n nfin=56  $ 7/6 of the output cascodes' fins a unit: at its low Vsd, ia tracks spm
*
* ---- NMOS reference branch (6 units): sets NG for the sink ----
NPra  tr    IBCP VDD  VDD pmos_lvt l=20n nfin=12  $ 6-unit copy of the input, stacked as the input
NPrb  ra    IBCP tr   VDD pmos_lvt l=20n nfin=12
NPrc  NG    PC   ra   VDD pmos_rvt l=20n nfin=12  $ cascode at the output cascodes' density (both saturated)
NNrc  NG    NC   rb   VSS nmos_rvt l=20n nfin=14  $ wide-swing diode's cascode: 7/6 density, as NPinc
NNrb  rb    NG   tnr  VSS nmos_lvt l=20n nfin=12  $ NMOS diode, 6 units x 2 fins, stacked as the sink legs
NNra  tnr   NG   VSS  VSS nmos_lvt l=20n nfin=12
*
* ---- cascode biases, self-biased from the mirrored current ----
NPbna tbn   IBCP VDD  VDD pmos_lvt l=20n nfin=12  $ 6 units (I_BCP/4) into the NC diode
NPbnb NC    IBCP tbn  VDD pmos_lvt l=20n nfin=12
NNbn  NC    NC   VSS  VSS nmos_rvt l=20n nfin=1   $ NC diode at 12x the cascodes' density: NMOS mirrors' Vds ~0.16 V
NNbp  PC    NC   VSS  VSS nmos_rvt l=20n nfin=1   $ mirrors the NC diode 1:1 into the PC diode
NPbp  PC    PC   VDD  VDD pmos_rvt l=20n nfin=1   $ PC diode: PMOS mirrors' Vsd ~0.17 V
Cnc   NC    VSS  {30f*cscale}                      $ holds NC while a cascode gate (about 2 fF) is switched onto it
Cpc   PC    VDD  {30f*cscale}                      $ holds PC likewise
*
* ---- sink (UP): 20 + 1*ICP0 + 2*ICP1 units ----
NN3a  tn3   NG   VSS  VSS nmos_lvt l=20n nfin=40  $ fixed 20 units x 2 fins, stacked
NN3b  snm   NG   tn3  VSS nmos_lvt l=20n nfin=40
NN1a  tn1   NG   VSS  VSS nmos_lvt l=20n nfin=2   $ 1 unit, joined by ICP0
NN1b  snm   gn1  tn1  VSS nmos_lvt l=20n nfin=2   $ upper device is the code switch: gate NG or VSS, nothing in series
NN2a  tn2   NG   VSS  VSS nmos_lvt l=20n nfin=4   $ 2 units, joined by ICP1
NN2b  snm   gn2  tn2  VSS nmos_lvt l=20n nfin=4
NN1p  gn1   ICP0 NG   VSS nmos_lvt l=20n nfin=1   $ static gate switches: no current, minimum size
NN1o  gn1   ICP0b VSS VSS nmos_lvt l=20n nfin=1
NN2p  gn2   ICP1 NG   VSS nmos_lvt l=20n nfin=1
NN2o  gn2   ICP1b VSS VSS nmos_lvt l=20n nfin=1
NNc   VCTRL ncg  snm  VSS nmos_rvt l=20n nfin=43  $ cascode and pulse switch: 21.5 units (mid-range) x 2 fins; rvt for low leakage
NNgp  ncg   UPb  NC   VDD pmos_lvt l=20n nfin=4   $ UP high: passes NC onto the cascode gate (Vsg ~0.5 V)
NNgn  ncg   UPb  VSS  VSS nmos_lvt l=20n nfin=4   $ UP low: grounds the cascode gate
NPiu  UPb   UP   VDD  VDD pmos_lvt l=20n nfin=4   $ UP inverter; its input load (8 fins) equals DN's (NPgn + NPgp)
NNiu  UPb   UP   VSS  VSS nmos_lvt l=20n nfin=4
*
* ---- source (DN): 20 + 1*ICP0 + 2*ICP1 units ----
NP3a  tp3   IBCP VDD  VDD pmos_lvt l=20n nfin=40  $ fixed 20 units x 2 fins, stacked
NP3b  spm   IBCP tp3  VDD pmos_lvt l=20n nfin=40
NP1a  tp1   IBCP VDD  VDD pmos_lvt l=20n nfin=2   $ 1 unit, joined by ICP0
NP1b  spm   gp1  tp1  VDD pmos_lvt l=20n nfin=2   $ upper device is the code switch: gate IBCP or VDD
NP2a  tp2   IBCP VDD  VDD pmos_lvt l=20n nfin=4   $ 2 units, joined by ICP1
NP2b  spm   gp2  tp2  VDD pmos_lvt l=20n nfin=4
NP1p  gp1   ICP0b IBCP VDD pmos_lvt l=20n nfin=1  $ static gate switches: no current, minimum size
NP1o  gp1   ICP0 VDD  VDD pmos_lvt l=20n nfin=1
NP2p  gp2   ICP1b IBCP VDD pmos_lvt l=20n nfin=1
NP2o  gp2   ICP1 VDD  VDD pmos_lvt l=20n nfin=1
NPc   VCTRL pcg  spm  VDD pmos_rvt l=20n nfin=43  $ cascode and pulse switch: 21.5 units x 2 fins; rvt for low leakage
NPgn  pcg   DN   PC   VSS nmos_lvt l=20n nfin=4   $ DN high: passes PC onto the cascode gate (Vgs ~0.5 V)
NPgp  pcg   DN   VDD  VDD pmos_lvt l=20n nfin=4   $ DN low: lifts the cascode gate to VDD
Cspm  spm   VDD  {3f*cscale}                       $ evens the sides' turn-on charge from VCTRL
*
* ---- static controls ----
NPi0  ICP0b ICP0 VDD  VDD pmos_lvt l=20n nfin=1   $ code inverters: static, minimum size
NNi0  ICP0b ICP0 VSS  VSS nmos_lvt l=20n nfin=1
NPi1  ICP1b ICP1 VDD  VDD pmos_lvt l=20n nfin=1
NNi1  ICP1b ICP1 VSS  VSS nmos_lvt l=20n nfin=1
NPie  ENb   EN   VDD  VDD pmos_lvt l=20n nfin=1   $ enable inverter: static, minimum size
NNie  ENb   EN   VSS  VSS nmos_lvt l=20n nfin=1
NPoff IBCP  EN   VDD  VDD pmos_lvt l=20n nfin=16  $ EN low: carries I_BCP near VDD; PMOS mirrors off
NNcof NC    ENb  VSS  VSS nmos_lvt l=20n nfin=2   $ EN low: NC to VSS, NMOS cascodes off
NPcof PC    EN   VDD  VDD pmos_lvt l=20n nfin=2   $ EN low: PC to VDD, PMOS cascodes off
*
* ---- offset sink (OFS, fractional mode): the UP sink's copy, 20 + 1*ICP0 + 2*ICP1 units ----
* its own legs, so that its charge adds to UP's and DN's; OFS low (integer mode): idle;
* last in the cell: the mismatch draws of the devices above are as before it
NO3a  to3   NG   VSS  VSS nmos_lvt l=20n nfin=40  $ as NN3a/NN3b
NO3b  som   NG   to3  VSS nmos_lvt l=20n nfin=40
NO1a  to1   NG   VSS  VSS nmos_lvt l=20n nfin=2
NO1b  som   gn1  to1  VSS nmos_lvt l=20n nfin=2   $ the UP sink's code gates
NO2a  to2   NG   VSS  VSS nmos_lvt l=20n nfin=4
NO2b  som   gn2  to2  VSS nmos_lvt l=20n nfin=4
NNo   VCTRL ocg  som  VSS nmos_rvt l=20n nfin=43  $ cascode and pulse switch, as NNc
NNop  ocg   OFSb NC   VDD pmos_lvt l=20n nfin=4
NNon  ocg   OFSb VSS  VSS nmos_lvt l=20n nfin=4
NPio  OFSb  OFS  VDD  VDD pmos_lvt l=20n nfin=4   $ OFS inverter, as UP's
NNio  OFSb  OFS  VSS  VSS nmos_lvt l=20n nfin=4
*
* ---- wire load on every local net ----
Cw_tin   tin   VSS {cwire*cscale*wscale}
Cw_ia    ia    VSS {cwire*cscale*wscale}
Cw_tr    tr    VSS {cwire*cscale*wscale}
Cw_ra    ra    VSS {cwire*cscale*wscale}
Cw_NG    NG    VSS {cwire*cscale*wscale}
Cw_rb    rb    VSS {cwire*cscale*wscale}
Cw_tnr   tnr   VSS {cwire*cscale*wscale}
Cw_tbn   tbn   VSS {cwire*cscale*wscale}
Cw_NC    NC    VSS {cwire*cscale*wscale}
Cw_PC    PC    VSS {cwire*cscale*wscale}
Cw_tn3   tn3   VSS {cwire*cscale*wscale}
Cw_tn1   tn1   VSS {cwire*cscale*wscale}
Cw_tn2   tn2   VSS {cwire*cscale*wscale}
Cw_snm   snm   VSS {cwire*cscale*wscale}
Cw_gn1   gn1   VSS {cwire*cscale*wscale}
Cw_gn2   gn2   VSS {cwire*cscale*wscale}
Cw_ncg   ncg   VSS {cwire*cscale*wscale}
Cw_UPb   UPb   VSS {cwire*cscale*wscale}
Cw_tp3   tp3   VSS {cwire*cscale*wscale}
Cw_tp1   tp1   VSS {cwire*cscale*wscale}
Cw_tp2   tp2   VSS {cwire*cscale*wscale}
Cw_spm   spm   VSS {cwire*cscale*wscale}
Cw_gp1   gp1   VSS {cwire*cscale*wscale}
Cw_gp2   gp2   VSS {cwire*cscale*wscale}
Cw_pcg   pcg   VSS {cwire*cscale*wscale}
Cw_ICP0b ICP0b VSS {cwire*cscale*wscale}
Cw_ICP1b ICP1b VSS {cwire*cscale*wscale}
Cw_ENb   ENb   VSS {cwire*cscale*wscale}
Cw_to3   to3   VSS {cwire*cscale*wscale}
Cw_to1   to1   VSS {cwire*cscale*wscale}
Cw_to2   to2   VSS {cwire*cscale*wscale}
Cw_som   som   VSS {cwire*cscale*wscale}
Cw_ocg   ocg   VSS {cwire*cscale*wscale}
Cw_OFSb  OFSb  VSS {cwire*cscale*wscale}
.ends bora_cp
