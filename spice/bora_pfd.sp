* bora_pfd: phase-frequency detector, lock window, fractional offset
.subckt bora_pfd VDD VSS REF FB FRACEN UP DN OFS LKW
*
* ---- UP flip-flop, clocked by REF; D = 1, reset by RST ----
NPu1 xu1 RST VDD VDD pmos_lvt l=20n nfin=1   $ precharge of X, off during reset
NPu2 xu  REF xu1 VDD pmos_lvt l=20n nfin=1   $ precharge of X while REF is low
NNu1 xu  RST VSS VSS nmos_lvt l=20n nfin=1   $ reset discharges X
NPu3 yu  xu  VDD VDD pmos_lvt l=20n nfin=2   $ X low (reset) pulls Y high
NNu2 yu  REF yu1 VSS nmos_lvt l=20n nfin=2   $ REF edge with X high discharges Y; 2 fins against the keeper
NNu3 yu1 xu  VSS VSS nmos_lvt l=20n nfin=2
NPu4 UP  yu  VDD VDD pmos_lvt l=20n nfin=2   $ drives the pump's UP inverter (8 fins)
NNu4 UP  yu  VSS VSS nmos_lvt l=20n nfin=2
NPu5 yu  UP  VDD VDD pmos_rvt l=20n nfin=1   $ keeper: Y held between edges (a missing FB)
NNu5 yu  UP  VSS VSS nmos_rvt l=20n nfin=1
*
* ---- DN flip-flop, clocked by FB ----
NPd1 xd1 RST VDD VDD pmos_lvt l=20n nfin=1
NPd2 xd  FB  xd1 VDD pmos_lvt l=20n nfin=1
NNd1 xd  RST VSS VSS nmos_lvt l=20n nfin=1
NPd3 yd  xd  VDD VDD pmos_lvt l=20n nfin=2
NNd2 yd  FB  yd1 VSS nmos_lvt l=20n nfin=2
NNd3 yd1 xd  VSS VSS nmos_lvt l=20n nfin=2
NPd4 DN  yd  VDD VDD pmos_lvt l=20n nfin=2   $ drives the pump's DN switch drivers (8 fins)
NNd4 DN  yd  VSS VSS nmos_lvt l=20n nfin=2
NPd5 yd  DN  VDD VDD pmos_rvt l=20n nfin=1
NNd5 yd  DN  VSS VSS nmos_rvt l=20n nfin=1
*
* ---- reset: RST = UP.DN, delayed ----
NPr1 rb  UP  VDD VDD pmos_lvt l=20n nfin=1   $ NAND, minimum: slow on purpose
NPr2 rb  DN  VDD VDD pmos_lvt l=20n nfin=1
NNr1 rb  UP  r1  VSS nmos_lvt l=20n nfin=1
NNr2 r1  DN  VSS VSS nmos_lvt l=20n nfin=1
Cd   rb  VSS {2f*cscale}                     $ with the NAND, most of the reset delay: no dead zone
NPt0 rd0 rb  VDD VDD pmos_lvt l=20n nfin=1   $ three minimum inverters: delay, RST active high
NNt0 rd0 rb  VSS VSS nmos_lvt l=20n nfin=1
NPt1 rd1 rd0 VDD VDD pmos_lvt l=20n nfin=1
NNt1 rd1 rd0 VSS VSS nmos_lvt l=20n nfin=1
NPt2 RST rd1 VDD VDD pmos_lvt l=20n nfin=1
NNt2 RST rd1 VSS VSS nmos_lvt l=20n nfin=1
*
* ---- lock window: LKW high when the last pump pulse outlasted the reset overlap by about 100 ps ----
* pp = UP or DN; sampled t_reset + 100 ps after it rose, by a clock that tracks the reset path
NPw1 pw1 UP  VDD VDD pmos_lvt l=20n nfin=1   $ NOR, minimum: adds ~1 ps to the reset path
NPw2 pb  DN  pw1 VDD pmos_lvt l=20n nfin=1
NNw1 pb  UP  VSS VSS nmos_lvt l=20n nfin=1
NNw2 pb  DN  VSS VSS nmos_lvt l=20n nfin=1
NPw3 pp  pb  VDD VDD pmos_lvt l=20n nfin=1
NNw3 pp  pb  VSS VSS nmos_lvt l=20n nfin=1
* clock: the reset NAND's replica, then an RC, then two inverters
NPc1 c1  pp  VDD VDD pmos_lvt l=20n nfin=1   $ recovers only once ck is high: no pulse is lost
NPc2 cb  kb  c1  VDD pmos_lvt l=20n nfin=1
NPc4 cb  kd0 c1  VDD pmos_lvt l=20n nfin=1   $ then completes it, once past kd0's threshold
NNc1 cb  pp  c3  VSS nmos_lvt l=20n nfin=1   $ as the NAND into Cd: two minimum NMOS in series into Ccb
NNc2 c3  pp  VSS VSS nmos_lvt l=20n nfin=1
Ccb  cb  VSS {2f*cscale}
NPk1 kd0 cb  VDD VDD pmos_lvt l=20n nfin=4   $ 4 fins: a fifth of Rwin, so the RC sets the delay
NNk1 kd0 cb  VSS VSS nmos_lvt l=20n nfin=4
Rwin kd0 kd  {20k*rscale}                    $ with Ckd, the window's ~100 ps delay
Ckd  kd  VSS {7.5f*cscale}                   $ an RC: less spread over corners than a transistor delay
NNk4 kd  cb  VSS VSS nmos_lvt l=20n nfin=2   $ empties Ckd once cb recovers: the window holds at any pulse rate
NPk2 kb  kd  VDD VDD pmos_lvt l=20n nfin=1   $ two minimum inverters: a sharp edge for the sampler
NNk2 kb  kd  VSS VSS nmos_lvt l=20n nfin=1
NPk3 ck  kb  VDD VDD pmos_lvt l=20n nfin=1
NNk3 ck  kb  VSS VSS nmos_lvt l=20n nfin=1
* sampler: TSPC flip-flop, D = pp, clock ck
NPs1 s1  pp  VDD VDD pmos_lvt l=20n nfin=1   $ X = NOT pp while ck is low
NPs2 sx  ck  s1  VDD pmos_lvt l=20n nfin=1
NNs1 sx  pp  VSS VSS nmos_lvt l=20n nfin=1
NPs3 sy  ck  VDD VDD pmos_lvt l=20n nfin=1   $ Y precharged while ck is low
NNs2 sy  sx  s2  VSS nmos_lvt l=20n nfin=2   $ Y = NOT X at ck's edge; 2 fins against Y's keeper
NNs3 s2  ck  VSS VSS nmos_lvt l=20n nfin=2
NPs5 sy  sx  VDD VDD pmos_rvt l=20n nfin=1   $ keeper while X is low (FB missing); on X, not on LKW: no hysteresis
NPs4 sq  sy  VDD VDD pmos_lvt l=20n nfin=2   $ Qb = NOT Y while ck is high; 2 fins against the keeper
NNs4 sq  sy  s3  VSS nmos_lvt l=20n nfin=2
NNs5 s3  ck  VSS VSS nmos_lvt l=20n nfin=2
NPo  LKW sq  VDD VDD pmos_lvt l=20n nfin=1   $ to the logic's flip-flop
NNo  LKW sq  VSS VSS nmos_lvt l=20n nfin=1
NPk  sq  LKW VDD VDD pmos_rvt l=20n nfin=1   $ keeper: Qb held between samples
NNk  sq  LKW VSS VSS nmos_rvt l=20n nfin=1
*
* ---- fractional offset: OFS high for about 1 ns from each FB rise while FRACEN is high ----
* a third flip-flop, as DN's but with FB on its clocked NMOS alone, reset through an RC by its
* own output; FRACEN low holds it in reset, with that NMOS off over a floating source
NPo1 xo  RSO VDD VDD pmos_lvt l=20n nfin=1   $ X = NOT RSO: FB is low again long before the reset ends
NNo1 xo  RSO VSS VSS nmos_lvt l=20n nfin=1
NPo3 yo  xo  VDD VDD pmos_lvt l=20n nfin=2
NNo2 yo  FB  yo1 VSS nmos_lvt l=20n nfin=2
NNo3 yo1 xo  VSS VSS nmos_lvt l=20n nfin=2
NPo4 OFS yo  VDD VDD pmos_lvt l=20n nfin=2   $ drives the pump's offset inverter (8 fins), as DN
NNo4 OFS yo  VSS VSS nmos_lvt l=20n nfin=2
NPo5 yo  OFS VDD VDD pmos_rvt l=20n nfin=1   $ keeper
NNo5 yo  OFS VSS VSS nmos_rvt l=20n nfin=1
NPe0 od0 OFS VDD VDD pmos_lvt l=20n nfin=1   $ OFS's inverse drives the RC
NNe0 od0 OFS VSS VSS nmos_lvt l=20n nfin=1
Rofs od0 od  {94k*rscale}                    $ with Cofs, most of the pulse; 94k: ff + ss = 2 ns, the lead +-2 Tvco centred in 0..2 ns
Cofs od  VSS {12f*cscale}
NPe1 od  OFS VDD VDD pmos_lvt l=20n nfin=2   $ refills Cofs once OFS falls: released before the next FB
NPe2 od1 od  VDD VDD pmos_lvt l=20n nfin=1   $ two minimum inverters: a sharp edge for the reset
NNe2 od1 od  VSS VSS nmos_lvt l=20n nfin=1
NPe3 od2 od1 VDD VDD pmos_lvt l=20n nfin=1
NNe3 od2 od1 VSS VSS nmos_lvt l=20n nfin=1
NPe4 RSO FRACEN VDD VDD pmos_lvt l=20n nfin=1   $ RSO = NOT (FRACEN . od2)
NPe5 RSO od2 VDD VDD pmos_lvt l=20n nfin=1
NNe4 RSO od2 e1  VSS nmos_lvt l=20n nfin=1
NNe5 e1  FRACEN VSS VSS nmos_lvt l=20n nfin=1
* dummy: REF sees the load that the offset flip-flop, held in reset, puts on FB
NNq1 xq  VDD VSS VSS nmos_lvt l=20n nfin=1
NPq3 yq  xq  VDD VDD pmos_lvt l=20n nfin=2
NNq2 yq  REF yq1 VSS nmos_lvt l=20n nfin=2
NNq3 yq1 xq  VSS VSS nmos_lvt l=20n nfin=2
*
* ---- wire load on every local net ----
Cw_xu  xu  VSS {cwire*cscale}
Cw_xu1 xu1 VSS {cwire*cscale}
Cw_yu  yu  VSS {cwire*cscale}
Cw_yu1 yu1 VSS {cwire*cscale}
Cw_xd  xd  VSS {cwire*cscale}
Cw_xd1 xd1 VSS {cwire*cscale}
Cw_yd  yd  VSS {cwire*cscale}
Cw_yd1 yd1 VSS {cwire*cscale}
Cw_rb  rb  VSS {cwire*cscale}
Cw_r1  r1  VSS {cwire*cscale}
Cw_rd0 rd0 VSS {cwire*cscale}
Cw_rd1 rd1 VSS {cwire*cscale}
Cw_RST RST VSS {cwire*cscale}
Cw_pw1 pw1 VSS {cwire*cscale}
Cw_pb  pb  VSS {cwire*cscale}
Cw_pp  pp  VSS {cwire*cscale}
Cw_c1  c1  VSS {cwire*cscale}
Cw_c3  c3  VSS {cwire*cscale}
Cw_cb  cb  VSS {cwire*cscale}
Cw_kd0 kd0 VSS {cwire*cscale}
Cw_kd  kd  VSS {cwire*cscale}
Cw_kb  kb  VSS {cwire*cscale}
Cw_ck  ck  VSS {cwire*cscale}
Cw_s1  s1  VSS {cwire*cscale}
Cw_sx  sx  VSS {cwire*cscale}
Cw_sy  sy  VSS {cwire*cscale}
Cw_s2  s2  VSS {cwire*cscale}
Cw_sq  sq  VSS {cwire*cscale}
Cw_s3  s3  VSS {cwire*cscale}
Cw_xo  xo  VSS {cwire*cscale}
Cw_yo  yo  VSS {cwire*cscale}
Cw_yo1 yo1 VSS {cwire*cscale}
Cw_od0 od0 VSS {cwire*cscale}
Cw_od  od  VSS {cwire*cscale}
Cw_od1 od1 VSS {cwire*cscale}
Cw_od2 od2 VSS {cwire*cscale}
Cw_RSO RSO VSS {cwire*cscale}
Cw_e1  e1  VSS {cwire*cscale}
Cw_xq  xq  VSS {cwire*cscale}
Cw_yq  yq  VSS {cwire*cscale}
Cw_yq1 yq1 VSS {cwire*cscale}
.ends bora_pfd
