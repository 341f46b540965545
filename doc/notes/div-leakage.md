# Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input

**Failure.** With lvt devices the divider stopped dividing at 0.5 GHz input, ss, 125 C, N = 17:
FB periods of 13 and 5 input cycles in turn (build/dev/div/quick_ss_lvt/q, 2026-12-20). In cell 2
(clock 125 MHz, 4 ns phases) xf, floating low while CLK was high, rose to 0.11 V in 4 ns; that
half-opened the precharged stage's pull-down, yf sagged to 0.34 V, and OUT sat at 0.25 V
between the rails (same run).

**Cause.** A TSPC stage holds its output only by charge for half a clock period. At ss, 125 C an
lvt PMOS leaks 6.2 nA a fin and an lvt NMOS 2.2 nA (build/dev/div/char_ss/leak), about 40 mV/ns
on xf's 0.3 fF through the two-fin clocked PMOS. Cells 2 and 3 are clocked at about a quarter and an eighth
of the input rate, so they hold longest. The ring runs far below 4 GHz at power-up and at the
low trim codes of the band search, where the divider's count must still be right.

**Fix.** Every device of the cell is rvt: 1.1 nA (P) and 0.32 nA (N) a fin at ss, 125 C, about
six times less, for about 20 % less drive, which the speed margin pays for. The rvt cell divided
correctly at 0.5 and 0.25 GHz at ss, 125 C, N = 17, three FB periods each after two
(build/dev/div/ss_lowf/lowf_ss125 and lowf_ss125_0.25e9). Lower input rates were not run.
