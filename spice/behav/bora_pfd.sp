* bora_pfd, behavioural view: tri-state phase-frequency detector.
* Ports as the transistor cell: VDD VSS REF FB UP DN (UP: REF leads; DN: FB leads).
* Two D flip-flops with D = 1 are clocked by REF and FB; both high resets both after tdr, the reset
* delay that lets both pump switches turn fully on. XSPICE digital; every delay is set (the default
* is 1 ns). Output edges of 10 ps at the supply's levels.
.subckt bora_pfd VDD VSS REF FB UP DN
.param tdr=40p tq=10p
Aref [REF FB] [ref_d fb_d] adc_pfd
Aup one ref_d nul rst_d up_q up_qb dff_pfd
Adn one fb_d nul rst_d dn_q dn_qb dff_pfd
Aand [up_q dn_q] rst_d and_pfd
Aone one one_src
Anul nul zero_src
Aout [up_q dn_q] [UPd DNd] dac_pfd
Bup UP VSS V = v(VSS) + (v(VDD)-v(VSS))*v(UPd)
Bdn DN VSS V = v(VSS) + (v(VDD)-v(VSS))*v(DNd)
.model adc_pfd adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model dff_pfd d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_pfd d_and(rise_delay={tdr} fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model one_src d_pullup
.model zero_src d_pulldown
.ends bora_pfd
