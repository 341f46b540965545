# Flow: P and EXT missed the as-built divider's window by 113 ps at slow

**Failure.** With clk_fb at 1250 ps and P and EXT's output delay on clk_fb taken from the
as-built divider's update window (settled within 222 ps of FB's rise, one VCO period at
4.5 GHz), the routed bora_ctrl with bora_sdm missed setup at the slow corner by 113 ps on every
P and EXT port (`flow/run_flow.py`, build/flow1, sta_slow.log); fast met by 32 ps.

**Cause.** The clock tree (106 ps to the modulator's flip-flops), the flip-flop (117 ps), FRACEN's
select and the port's buffer (62 ps) take 285 ps, against 172 ps left by the window less the
clock uncertainty: the logic cannot change P and EXT inside one VCO period of FB.

**Fix.** The divider was changed to take P and EXT at a safe instant of its own; its window is 20
ps to 7.5 VCO periods after FB's rise, 890 ps at the fastest ring ("bora_div: update window and
latency of P and EXT"), and the SDC takes that.
