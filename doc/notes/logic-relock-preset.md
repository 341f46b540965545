# Logic: a relock search cannot start its first count after S0

**Failure.** A relock search starts from a loop that lost lock, often with VCTRL at a rail. S0
(16 cycles, 64 ns) was measured only for trim steps with VCTRL already at VPRE (42.7 ns at ss,
build/dev/settle/ss); from a rail the preset takes 227.9 to 263.5 ns at ss in the same runs. A
first relock count after S0 would see VCTRL still moving, and could pick the wrong band.

**Cause.** The sequencer's first search step waits S0 because BIAS, with PRE high for B cycles,
always comes before it; a relock enters the search without BIAS.

**Fix.** A relock search waits B cycles (the power-up figure, 320 ns) before its first count;
later steps wait S. The twin does the same, so lock times agree (build/b/dev1). The cycle-level
loop takes the preset as ideal and cannot show this; it rests on the settling runs.
