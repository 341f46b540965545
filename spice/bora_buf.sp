* bora_buf: BORA's output buffer, tapered CMOS, non-inverting, from the ring's output inverter to
* the clock tree's input (CL = 20 fF; the bench adds 20 fF x cscale at OUT).
* Ports: VDD VSS IN OUT
*
* Two inverters, so CKO has the ring output's polarity. Taper from the load back: a lvt fin's gate
* takes about 0.042 fF (ac run, build/dev/div/cgate_tt/cg2) and gives 43 uA (N) / 39 uA (P) at
* 0.7 V (build/dev/div/char_tt). The total effort IN to OUT is about 20 fF / 1 fF = 20, so each
* stage has an effort near 4.5.
* PMOS carry one fin more than NMOS per 10 (39 against 43 uA a fin) for even rise and fall.
* Device count: four (loop simulation speed); a wide device costs no more time than a narrow one.
.subckt bora_buf VDD VSS IN OUT
* first stage: 12 + 13 fins, about 1.05 fF of gate at IN (1.21 fF measured with the Miller
* charge, tt; 1.05 at ss, 1.46 at ff), inside the 1 to 2 fF the ring's output stage is sized for
Nn1 mid IN VSS VSS nmos_lvt l=20n nfin=12
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=13
* second stage: 48 + 53 fins, about 4.2 fF at mid (effort 4 from the first stage); into 20 fF at
* 4 GHz its 20-80 % rise and fall are 7.1 and 6.7 ps at tt, 11.3 and 9.9 ps at ss (10 ps input
* edges; build/dev/div/final/buf_tt, buf_ss, 2026-12-20)
Nn2 OUT mid VSS VSS nmos_lvt l=20n nfin=48
Np2 OUT mid VDD VDD pmos_lvt l=20n nfin=53
Cw_mid mid VSS {cwire*cscale}
.ends bora_buf
