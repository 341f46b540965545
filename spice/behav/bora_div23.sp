* bora_div23, behavioural view: the 2/3 cell of a modular divider chain.
* Ports as the transistor cell: VDD VSS CLK MODIN P OUT MODOUT.
* On each rising CLK edge (three flip-flops):
*   q  <- !q & !s          OUT = q: divides by 2, or by 3 when s holds q low one more cycle
*   s  <- q & MODIN & P    swallow one input cycle in this output cycle
*   mo <- q & MODIN        MODOUT: high for one CLK cycle once a chain cycle, to the previous cell
* MODIN comes from the next (slower) cell's MODOUT, which changes at that cell's CLK edges, the
* OUT edges of this cell. XSPICE digital; every delay is set (the default is 1 ns): CLK to
* MODOUT about 26 ps, as the transistor cell's CLK-to-FB delay at tt.
.subckt bora_div23 VDD VSS CLK MODIN P OUT MODOUT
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
.model adc_div adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model dff_div d_dff(clk_delay=19e-12 set_delay=12e-12 reset_delay=12e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_div d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high=1 t_rise=14e-12 t_fall=14e-12)
.model zero_div d_pulldown
.ends bora_div23
