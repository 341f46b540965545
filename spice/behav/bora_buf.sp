* bora_buf: output buffer, behavioural view
.subckt bora_buf VDD VSS IN CKOEN EN OUT
* cin: IN's load, as the transistor buffer's at tt
.param cin=1.7f
Cin IN VSS {cin}
* CKOEN sampled on IN's fall, so the gate opens and closes while IN is low
Ain [IN CKOEN EN] [in_d ck_d on_d] adc_buf
Ainv in_d inb_d inv_buf
Aoff on_d off_d inv_buf
* EN low: the retiming reset and EN ANDed into the gate (the transistor view's master reset and NOR)
Aen ck_d inb_d nul off_d en_q en_qb dff_buf
Aand [en_q on_d] gate_d and_buf
Anul nul zero_buf
Aena [gate_d] [ena] dac_buf
* about 7 ps edges into 20 fF
Bb nb VSS V = v(VSS) + (v(VDD)-v(VSS))*v(ena)/(1+exp(-(v(IN)-0.5*(v(VDD)+v(VSS)))/0.01))
Rb nb OUT 250
* XSPICE delays are all set (the default is 1 ns)
.model adc_buf adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-13 fall_delay=1e-13)
.model inv_buf d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and_buf d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dff_buf d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_buf dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model zero_buf d_pulldown
.ends bora_buf
