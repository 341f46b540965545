* bora_div23: 2/3 divider cell, behavioural view
.subckt bora_div23 VDD VSS CLK MODIN P OUT MODOUT
* q: OUT, divides by 2 or 3; s: swallow one input cycle; mo: MODOUT
Ain [CLK MODIN P] [clk_d mi_d p_d] adc_div
Aq  dq clk_d nul nul q_d qb_d dff_div
As  ds clk_d nul nul s_d sb_d dff_div
Am  dm clk_d nul nul mo_d mob_d dff_div
Adq [qb_d sb_d] dq and_div
Ads [q_d mi_d p_d] ds and_div
Adm [q_d mi_d] dm and_div
Anul nul zero_div
Aout [q_d mo_d] [outn mon] dac_div
Bo OUT VSS V = v(VSS) + (v(VDD)-v(VSS))*v(outn)
Bm MODOUT VSS V = v(VSS) + (v(VDD)-v(VSS))*v(mon)
* XSPICE delays are all set (the default is 1 ns): CLK to MODOUT ~26 ps, as the transistor cell
.model adc_div adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model dff_div d_dff(clk_delay=19e-12 set_delay=12e-12 reset_delay=12e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high=1 t_rise=14e-12 t_fall=14e-12)
.model zero_div d_pulldown
.ends bora_div23
