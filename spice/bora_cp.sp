* bora_cp: BORA charge pump, cascoded source and sink with gate-switched cascodes.
*
* Ports: VDD VSS UP DN EN ICP1 ICP0 IBCP VCTRL
*   UP high  -> the pump SINKS Icp from VCTRL   (Kvco < 0: the pump swaps UP and DN)
*   DN high  -> the pump SOURCES Icp into VCTRL
*   EN low   -> both sides off and their bias collapsed; UP and DN may keep toggling
*   IBCP     -> a diode-connected PMOS (cascoded, wide-swing) from VDD; the bias sinks I_BCP here
*   Icp = k * I_BCP, k = (3 + code) / 4 for ICP1 ICP0 = code (0.75, 1, 1.25, 1.5)
*
* Plan. One unit is I_BCP/4. The input diode is 4 units; each output has a fixed 3-unit mirror leg
* and legs of 1 and 2 units that ICP0 and ICP1 connect (static switches in the leg drains, where
* their small drop only moves the leg's Vds). The sink mirrors an NMOS diode fed by a 1-unit copy
* of the input. Every mirror runs at the same fins per unit as its diode (PMOS 10, NMOS 8) and sits
* under a cascode, so every mirror device sees nearly the Vds of its diode and the ratios hold
* across the window. One output cascode serves every code, so its density moves with the code; it
* is sized for the middle code (5 units). The UP/DN mismatch at mid-window then stays within 4.3 %
* for codes 1 to 3 up to 150 uA, and for code 0 up to 100 uA (9.4 % at ss, 150 uA, code 0;
* note "bora_cp: one output cascode for all codes, and high current"). The cascodes are rvt: their off-state leakage at 125 C is a
* seventh of lvt's and sets the static offset (cascode Vgs costs no headroom, only its Vdsat does).
* The pulse switches are the cascodes themselves: UP and DN move the cascode gates between their
* bias (NC, PC) and the off rail, so no switch sits in series with the output and the window keeps
* the headroom of a plain cascode (a series-switch first cut lost about 35 mV at each end of the
* window at tt; note "bora_cp: series pulse switches cost the window its headroom").
* Cascode biases are self-biased from the mirrored current: NC is an rvt diode at 1 fin carrying
* 1 unit, 10x the current density of the rvt cascodes at code 1, which leaves 0.15 V on the NMOS
* mirrors at tt, 50 uA; PC is an rvt PMOS diode fed 1 unit by an NMOS mirror of NC, which leaves
* 0.16 V on the PMOS mirrors (build/dev/pump/hint/tt, 2026-12-20).
* NC and PC hold 30 fF each so that switching a cascode gate (about 2 fF) moves them by tens of mV.
* Static current: I_BCP + 3 units (ref branch, NC branch, PC branch) = 1.75 * I_BCP.
*
* Wire load: every local net carries cwire*cscale*wscale (pump rule of the architecture).
.subckt bora_cp VDD VSS UP DN EN ICP1 ICP0 IBCP VCTRL
*
* ---- input: wide-swing cascoded PMOS diode at IBCP (4 units) ----
NPin  ia    IBCP VDD  VDD pmos_lvt l=20n nfin=40  $ 4 units x 10 fins: 1.3 uA/fin at 50 uA; low density for a low Vdsat
NPinc IBCP  PC   ia   VDD pmos_rvt l=20n nfin=40  $ cascode at the mirror density: holds NPin's Vsd equal to the outputs'
*
* ---- NMOS reference branch (1 unit): sets NG for the sink mirrors ----
NPr   ra    IBCP VDD  VDD pmos_lvt l=20n nfin=10  $ 1 unit copy of the input (10 fins per unit)
NPrc  NG    PC   ra   VDD pmos_rvt l=20n nfin=10  $ cascode: NPr's Vsd = NPin's, so the copy is exact
NNrc  NG    NC   rb   VSS nmos_rvt l=20n nfin=8   $ NMOS cascode at the sink density (wide-swing diode: NG at its drain)
NNr   rb    NG   VSS  VSS nmos_lvt l=20n nfin=8   $ NMOS diode, 8 fins per unit as the sink legs
*
* ---- cascode biases, self-biased from the mirrored current ----
NPbn  NC    IBCP VDD  VDD pmos_lvt l=20n nfin=10  $ 1 unit into the NC diode
NNbn  NC    NC   VSS  VSS nmos_rvt l=20n nfin=1   $ NC diode: 1 fin at 1 unit, 10x the cascodes' density: mirrors' Vds 0.15 V (tt)
NNbp  PC    NC   VSS  VSS nmos_rvt l=20n nfin=1   $ mirrors the NC diode 1:1 into the PC diode
NPbp  PC    PC   VDD  VDD pmos_rvt l=20n nfin=1   $ PC diode: 1 fin at 1 unit: PMOS mirrors' Vsd 0.16 V (tt)
Cnc   NC    VSS  {30f*cscale}                      $ holds NC while a cascode gate (about 2 fF) is switched onto it
Cpc   PC    VDD  {30f*cscale}                      $ holds PC likewise
*
* ---- sink (UP): 3 + 1*ICP0 + 2*ICP1 units ----
NN3   snm   NG   VSS  VSS nmos_lvt l=20n nfin=24  $ fixed 3 units
NN1   sn1   NG   VSS  VSS nmos_lvt l=20n nfin=8   $ 1 unit, joined by ICP0
NN2   sn2   NG   VSS  VSS nmos_lvt l=20n nfin=16  $ 2 units, joined by ICP1
NN1s  snm   ICP0 sn1  VSS nmos_lvt l=20n nfin=16  $ static code switch, 2x the leg's fins: its drop stays a few mV at 150 uA
NN2s  snm   ICP1 sn2  VSS nmos_lvt l=20n nfin=32  $ static code switch, 2x the leg's fins
NNc   VCTRL ncg  snm  VSS nmos_rvt l=20n nfin=40  $ cascode and pulse switch: 5 units (code 2, mid-range) at 8 fins per unit
NNgp  ncg   UPb  NC   VDD pmos_lvt l=20n nfin=4   $ UP high: passes NC onto the cascode gate (Vsg ~0.5 V)
NNgn  ncg   UPb  VSS  VSS nmos_lvt l=20n nfin=4   $ UP low: grounds the cascode gate
NPiu  UPb   UP   VDD  VDD pmos_lvt l=20n nfin=4   $ UP inverter; its input load (8 fins) equals DN's (NPgn + NPgp)
NNiu  UPb   UP   VSS  VSS nmos_lvt l=20n nfin=4
*
* ---- source (DN): 3 + 1*ICP0 + 2*ICP1 units ----
NP3   spm   IBCP VDD  VDD pmos_lvt l=20n nfin=30  $ fixed 3 units
NP1   sp1   IBCP VDD  VDD pmos_lvt l=20n nfin=10  $ 1 unit, joined by ICP0
NP2   sp2   IBCP VDD  VDD pmos_lvt l=20n nfin=20  $ 2 units, joined by ICP1
NP1s  spm   ICP0b sp1 VDD pmos_lvt l=20n nfin=20  $ static code switch, 2x the leg's fins
NP2s  spm   ICP1b sp2 VDD pmos_lvt l=20n nfin=40  $ static code switch, 2x the leg's fins
NPc   VCTRL pcg  spm  VDD pmos_rvt l=20n nfin=50  $ cascode and pulse switch: 5 units (code 2, mid-range) at 10 fins per unit
NPgn  pcg   DN   PC   VSS nmos_lvt l=20n nfin=4   $ DN high: passes PC onto the cascode gate (Vgs ~0.5 V)
NPgp  pcg   DN   VDD  VDD pmos_lvt l=20n nfin=4   $ DN low: lifts the cascode gate to VDD
*
* ---- static controls ----
NPi0  ICP0b ICP0 VDD  VDD pmos_lvt l=20n nfin=1   $ code inverters: static, minimum size
NNi0  ICP0b ICP0 VSS  VSS nmos_lvt l=20n nfin=1
NPi1  ICP1b ICP1 VDD  VDD pmos_lvt l=20n nfin=1
NNi1  ICP1b ICP1 VSS  VSS nmos_lvt l=20n nfin=1
NPie  ENb   EN   VDD  VDD pmos_lvt l=20n nfin=1   $ enable inverter: static, minimum size
NNie  ENb   EN   VSS  VSS nmos_lvt l=20n nfin=1
NPoff IBCP  EN   VDD  VDD pmos_lvt l=20n nfin=16  $ EN low: carries I_BCP, 0.12 V below VDD at ss, 150 uA; PMOS mirrors off
NNcof NC    ENb  VSS  VSS nmos_lvt l=20n nfin=2   $ EN low: NC to VSS, NMOS cascodes off
NPcof PC    EN   VDD  VDD pmos_lvt l=20n nfin=2   $ EN low: PC to VDD, PMOS cascodes off
*
* ---- wire load on every local net ----
Cw_ia    ia    VSS {cwire*cscale*wscale}
Cw_ra    ra    VSS {cwire*cscale*wscale}
Cw_rb    rb    VSS {cwire*cscale*wscale}
Cw_NG    NG    VSS {cwire*cscale*wscale}
Cw_NC    NC    VSS {cwire*cscale*wscale}
Cw_PC    PC    VSS {cwire*cscale*wscale}
Cw_snm   snm   VSS {cwire*cscale*wscale}
Cw_sn1   sn1   VSS {cwire*cscale*wscale}
Cw_sn2   sn2   VSS {cwire*cscale*wscale}
Cw_ncg   ncg   VSS {cwire*cscale*wscale}
Cw_UPb   UPb   VSS {cwire*cscale*wscale}
Cw_spm   spm   VSS {cwire*cscale*wscale}
Cw_sp1   sp1   VSS {cwire*cscale*wscale}
Cw_sp2   sp2   VSS {cwire*cscale*wscale}
Cw_pcg   pcg   VSS {cwire*cscale*wscale}
Cw_ICP0b ICP0b VSS {cwire*cscale*wscale}
Cw_ICP1b ICP1b VSS {cwire*cscale*wscale}
Cw_ENb   ENb   VSS {cwire*cscale*wscale}
.ends bora_cp
