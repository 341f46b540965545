* bora_pfd: phase-frequency detector, behavioural view
.subckt bora_pfd VDD VSS REF FB FRACEN UP DN OFS LKW
* tdr: the reset delay; tw: the lock window beyond the reset overlap; tos: the offset pulse
* (tt's measured 1.04 ns ended on the PFD's reset at a bench point and stopped the run)
.param tdr=40p tw=100p tos=1.1n
Aref [REF FB FRACEN] [ref_d fb_d fr_d] adc_pfd
* two D flip-flops, D = 1, reset together tdr after both are high
Aup one ref_d nul rst_d up_q up_qb dff_pfd
Adn one fb_d nul rst_d dn_q dn_qb dff_pfd
Aand [up_q dn_q] rst_d and_pfd
* lock window: UP or DN, sampled by itself delayed past the reset overlap by tw
Aor [up_q dn_q] pp_d or_pfd
Ack pp_d ck_d win_pfd
Alk pp_d ck_d nul nul lk_q lk_qb dff_pfd
* fractional offset: OFS high for tos from each FB rise, held low while FRACEN is low
Aof one fb_d nul ro_d of_q of_qb dff_pfd
Aofd of_q od_d dly_pfd
Afrb fr_d frb_d inv_pfd
Aro [od_d frb_d] ro_d or_pfd
Aone one one_src
Anul nul zero_src
Aout [up_q dn_q lk_q of_q] [UPd DNd LKd OFd] dac_pfd
Bup UP VSS V = v(VSS) + (v(VDD)-v(VSS))*v(UPd)
Bdn DN VSS V = v(VSS) + (v(VDD)-v(VSS))*v(DNd)
Blk LKW VSS V = v(VSS) + (v(VDD)-v(VSS))*v(LKd)
Bof OFS VSS V = v(VSS) + (v(VDD)-v(VSS))*v(OFd)
* XSPICE delays are all set (the default is 1 ns)
.model adc_pfd adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model dff_pfd d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_pfd d_and(rise_delay={tdr} fall_delay=1e-12)
.model or_pfd d_or(rise_delay=1e-12 fall_delay=1e-12)
* its fall later than its rise: no pulse is lost
.model win_pfd d_buffer(rise_delay={tdr+11p+tw} fall_delay={tdr+11p+tw+50p})
.model dly_pfd d_buffer(rise_delay={tos} fall_delay=1e-12)
.model inv_pfd d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pfd dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model one_src d_pullup
.model zero_src d_pulldown
.ends bora_pfd
