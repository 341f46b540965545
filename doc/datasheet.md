# BORA datasheet

BORA is a 4 GHz integer-N clock generator for the core and I/O clocks of a compute cluster on a
7 nm-class SoC. This page tells you what it does, how you drive it, what it measures and what is
not met yet. Every figure names the run that made it. "Met on the schematic" means met on
hand-written SPICE with 0.15 fF of wire load on every local net; no layout is drawn, and the
rows marked `_2w` run again with twice the wire load, which stands in for layout.

## 1. What BORA is

You give BORA a 250 MHz reference and a division ratio N of 14 to 18; it gives you a clock of
N x 250 MHz, 3.5 to 4.5 GHz in 250 MHz steps, into a 20 fF clock-tree input. A seven-stage
current-starved ring sets the frequency. Its bias is a Vgs/R reference with a share that tracks
VDD, so that supply ripple from neighbouring logic moves the frequency little, and a 4-bit
switched-resistor trim that selects the band. The loop filter is referred to VDD, so Kvco is
negative and the pump swaps UP and DN. A small logic block (`bora_ctrl`) starts the loop from
reset, searches the band, detects lock and loss of lock, and gates the output until the loop is
locked. BORA runs on the ASAP7 FinFET models (BSIM-CMG) at 0.7 V ± 5 %, -40 to 125 C.

### Figures in brief

"CI run" below is the clean-clone `.ci/run` of commit 626eb55 (2026-12-23, build/ci/626eb55),
whose table is in [Results](#5-results); it carries the fractional-N mode's first half (the
modulator, the divider that counts every modulus, the pump's offset, the logic's fractional mode).
The last release run, `signoff run signoff/bora.toml --release` on a clean clone of commit 9097620
(build/ci/9097620_release; SIGNOFF PASS), came before them and was not run again.

| figure | value | limit | source |
|---|---|---|---|
| output | 3.5 to 4.5 GHz in 250 MHz steps; the bands cover at least 2.21 to 5.53 GHz at the three corners (tt, ss, ff) and every temperature, and 2.50 to 4.98 GHz for the worst of 16 mismatch seeds | 3.5 to 4.5 GHz | CI run, rows cover_low, cover_high, cover_*_mismatch |
| fractional mode (first half: logic, divider, offset and model; its transistor loop is not built) | N + FRAC/2^16 from 14.0 to 18.0 in steps of fref/2^16 (3.8 kHz) | | the architecture, "Fractional-N mode"; rows frac_* |
| reference | 250 MHz, taken as noiseless | | the specification |
| N | 14 to 18 | | `rtl/bora_pkg.sv` (N_MIN, N_MAX) |
| supply | 0.7 V ± 5 % (0.665 to 0.735 V) | | the specification |
| temperature | -40 to 125 C | | the specification |
| lock from reset, band search included | 2.95 us at tt, 3.20 us worst (ss); fractional mode 4.49 us worst (ss, 14 + 1/2^16) | at most 5 us | CI run, rows lock_time and frac_lock_time (the model) |
| random jitter, 10 kHz to 125 MHz (ESTIMATE) | 2.78 ps rms at tt, 3.28 ps worst (ss), the worst over every operating point at the three corners (tt, ss, ff); fractional mode 3.64 ps worst (ff), the modulator's quantisation included, its folding not | at most 5 ps (stretch 4 ps) | CI run, rows random_jitter and frac_random_jitter (the model) |
| deterministic jitter, 2 mV 20 MHz on VDD | 5.35 ps p-p at tt, 10.45 ps worst (ss, N 18, code 10), the worst over every operating point at the three corners (tt, ss, ff) | at most 35 ps | CI run, row supply_jitter (the model) |
| closed-loop bandwidth | 3.16 to 6.96 MHz, phase margin at least 58.7 deg, over the integer and fractional targets at the three corners (tt, ss, ff) | 3 to 8 MHz, 50 deg | CI run, rows bandwidth_low, bandwidth_high, phase_margin |
| power, transistor loop at tt | 6.33 mW | at most 12 mW | CI run, row power (the loop bench) |

Each worst figure above is the worst of the specification's three corners, tt, ss and ff. The
[crossing cases](crossings.md), where process, supply, temperature and the passives' spread do not
move together, are a separate record that CI does not run.

## 2. Block diagram

```
                 +-------+  UP  +--------+  VCTRL   +----------+   OUT   +----------+  CKO
 REF 250 MHz --->|  PFD  |----->|  pump  |----+---->|   ring   |----+--->|  buffer  |----> 20 fF
                 |       |----->| (swap) |    |     | 7 stages |    |    | (gated)  |
            +--->|       |  DN  +--------+    |     +----------+    |    +----------+
            |    +-------+          ^ IBCP    |          ^ VP, VN   |         ^ CKOEN
            |        | LKW          |     +---+----+  +--+-------+  |         |
            |        |              |     | filter |  |   bias   |  |         |
            |        |              |     | to VDD |  |  Vgs/R,  |  |         |
            |        |              |     +---+----+  |  trim    |  |         |
            |        |              |         ^ VPRE  |          |  |         |
            |        |              |         +-------|          |  |         |
            |        |              +-----------------|          |  |         |
            |        |                                +----------+  |         |
            |  FB    |    +-------------+                           |         |
            +--------|----|  2/3 chain  |<--------------------------+         |
            |        |    |  N 14 to 18 |<---- P[3:0], EXT                    |
            |        |    +-------------+                                     |
            v        v                                                        |
       +----------------------------------------------------------------------+---+
       | bora_ctrl (REF clock domain): sequencer, band search, lock, registers    |
       | out: en, trim[3:0], pre, cp_en, icp[1:0], p[3:0], ext, ckoen             |
       +--------------------------------------------------------------------------+
```

The logic's outputs drive the analog inputs of the same names (EN, TRIM, PRE, CPEN, ICP, P,
EXT, CKOEN); FB and LKW come back to it.

| block | what it does | page |
|---|---|---|
| `bora_pfd` | tri-state PFD with a delayed reset (no dead zone) and the lock window LKW | [bora_pfd](blocks/bora_pfd.md) |
| `bora_cp` | cascoded pump, k = (20 + code) / 24 of the ring's current / 20; UP sinks, DN sources | [bora_cp](blocks/bora_cp.md) |
| `bora_lf` | second-order passive filter to VDD; PRE presets VCTRL and the R1-C1 node to VPRE | [bora_lf](blocks/bora_lf.md) |
| `bora_vco_stage` | one current-starved inverter of the ring | [bora_vco_stage](blocks/bora_vco_stage.md) |
| `bora_vco_bias` | Vgs/R core, VDD-tracking share, trim, degenerated control PMOS, VPRE | [bora_vco_bias](blocks/bora_vco_bias.md) |
| `bora_vco` | the ring: seven stages, the bias and an output inverter | [bora_vco](blocks/bora_vco.md) |
| `bora_div23` | TSPC 2/3 cell | [bora_div23](blocks/bora_div23.md) |
| `bora_div` | four 2/3 cells, N = 14 to 18 | [bora_div](blocks/bora_div.md) |
| `bora_buf` | output buffer into 20 fF, gated on whole periods by CKOEN and held low while EN is low | [bora_buf](blocks/bora_buf.md) |
| `bora_pll` | the analog loop: every block above | [bora_pll](blocks/bora_pll.md) |
| `bora_ctrl` | the logic, synthesisable SystemVerilog | [bora_ctrl](blocks/bora_ctrl.md) |

## 3. Ports and registers

### Analog top, `bora_pll`

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| REF | in | the 250 MHz reference |
| EN | in | high: ring and bias on (from the logic's `en`); low: CKO held low at once, whatever the buffer's retiming holds or the ring does, and the retiming reset to CKOEN low |
| TRIM3..TRIM0 | in | band code; a higher code is a faster ring (from `trim`) |
| PRE | in | high: VCTRL and the R1-C1 node held at VPRE (from `pre`) |
| CPEN | in | high: pump on (from `cp_en`) |
| ICP1, ICP0 | in | pump current code, k = (20 + 2 ICP1 + ICP0) / 24 (from `icp`) |
| FRACEN | in | high: fractional mode, the pump's offset on; low: integer mode (from `fracen`) |
| P3..P0, EXT | in | division code: N = 16 + P with EXT low (P = 0 to 2), N = 8 + P with EXT high (P = 6, 7); in fractional mode N(k) from 11 to 22 by the same rule ([bora_div](blocks/bora_div.md)) (from `p`, `ext`) |
| CKOEN | in | high: CKO runs; taken and released on whole periods (from `ckoen`) |
| FB | out | the divided clock, to the logic's `clk_fb` |
| CKO | out | the output clock, into the clock tree's 20 fF |
| LKW | out | the PFD's lock window: high after a pump pulse about 100 ps longer than the reset overlap; to the logic's `lkw` |

### Logic, `bora_ctrl`

| port | direction | width | what |
|---|---|---|---|
| clk_ref | in | 1 | the reference; every register is clocked on it but the FB counter, the fractional lock window's sample and the modulator |
| rst_n | in | 1 | reset, active low: asserted at once, released in step with clk_ref (two flip-flops) |
| clk_fb | in | 1 | FB; a Gray counter counts its rising edges; it clocks the modulator `bora_sdm` and samples clk_ref (fractional mode's lock window) |
| lkw | in | 1 | LKW, sampled on the falling clk_ref edge through two flip-flops (integer mode) |
| reg_en, reg_we | in | 1, 1 | register access; a write takes effect at the rising clk_ref edge with both high |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data (combinational, zero while reg_en is low) |
| en, trim, pre, cp_en, icp, ckoen | out | 1, 4, 1, 1, 2, 1 | to `bora_pll`, each from a flip-flop |
| p, ext | out | 4, 1 | to the divider: N's decode from REF-domain flip-flops, or in fractional mode from SEARCH on N(k)'s decode from the modulator's FB-domain flip-flops |
| fracen | out | 1 | fractional mode (FRAC not 0 at the last restart), from a flip-flop: the pump's offset |
| locked | out | 1 | high while locked |
| lol | out | 1 | loss of lock, sticky until you clear it |

### Registers

From `rtl/bora_pkg.sv` and `rtl/bora_ctrl.sv`. Access: rw read and write, r read only, w1c write 1
to clear. Unlisted bits read 0; addresses 9 to 15 read 0.

| address | register | field | bits | reset | access | what |
|---|---|---|---|---|---|---|
| 0 | CTRL | EN | 0 | 1 | rw | enable. Writing 0 stops BORA at once (OFF: ring, bias and pump off, CKO low by the buffer's EN input; a CKO pulse in flight may be cut); writing 1 while off starts the sequence from BIAS |
| 0 | CTRL | AR | 1 | 1 | rw | auto-relock: a persistent count error starts a relock search |
| 0 | CTRL | OVR | 2 | 0 | rw | band override: the search is replaced by one count at BAND.OVR_CODE |
| 0 | CTRL | DOFF | 3 | 0 | rw | the modulator's dither off; taken at the next restart |
| 1 | NDIV | N | 7:0 | 16 | rw | division ratio, 14 to 18, the integer part in fractional mode. A valid write restarts the sequence; any other value, and 18 while FRAC is not 0, is refused, the old N kept and ERR.N set |
| 2 | BAND | CODE | 3:0 | 8 | r | the band (trim code) in use |
| 2 | BAND | OVR_CODE | 7:4 | 0 | rw | the band that the override uses |
| 3 | ICP | ICP | 1:0 | 1 | rw | pump code: k = 0.833, 0.875, 0.917, 0.958 for codes 0 to 3; takes effect at once |
| 4 | STATUS | LOCKED | 0 | 0 | r | locked (as the `locked` output) |
| 4 | STATUS | LOL | 1 | 0 | w1c | loss of lock seen (sticky, as the `lol` output) |
| 4 | STATUS | DONE | 2 | 0 | r | the search has kept a band |
| 4 | STATUS | ERR | 3 | 0 | r | any bit of ERR |
| 4 | STATUS | BAND | 7:4 | 8 | r | the band in use |
| 5 | ERR | RUN | 0 | 0 | w1c | a search count was below half its window (32 of W = 64; 64 of 2W = 128 in fractional mode): the ring was not running; the sequence restarted |
| 5 | ERR | CAL | 1 | 0 | w1c | the search kept a count further than 8 from W = 64 (16 from 2W = 128 in fractional mode); the sequence restarted |
| 5 | ERR | N | 2 | 0 | w1c | a write of N outside 14 to 18, or one that would make N + FRAC/2^16 more than 18.0, was refused |
| 5 | ERR | LOCK | 3 | 0 | w1c | a persistent count error while locked, or no lock within 12 windows |
| 6 | STATE | STATE | 2:0 | 0 | r | 0 OFF, 1 BIAS, 2 SEARCH, 3 CLOSE, 4 WAIT_LOCK, 5 LOCKED |
| 6 | STATE | FRACEN | 3 | 0 | r | fractional mode (as the `fracen` output) |
| 7 | FRACL | FRAC | 7:0 | 0 | rw | the fraction's low byte: N + FRAC/2^16. A write restarts the sequence as an NDIV write does; a byte other than 0 while N = 18 is refused, FRAC kept and ERR.N set |
| 8 | FRACH | FRAC | 15:8 | 0 | rw | the fraction's high byte, as FRACL |

Fractional mode: FRAC not 0 at a restart (an NDIV or FRAC write, EN set, or a restart after an
error) selects it, and only a restart leaves it. The modulator runs from SEARCH on, so the band is
searched for N + FRAC/2^16; it is held in reset in OFF and BIAS and throughout integer mode. With
FRAC = 0 the logic is integer mode as before, bit for bit on P and EXT. Each FRAC byte's write
restarts: write FRACH and FRACL, then the sequence runs once more from the last write. To go to
N = 18, write FRAC = 0 first. In fractional mode the lock window is not LKW (the pump's offset
widens every pump pulse past it) but REF's level at FB's rising edge: the offset keeps FB ahead of
REF by about 0.8 ns, ±2 VCO periods with the modulator, so REF reads low at every FB edge of a
settled loop; a loop pulling in or railed reads it high at some. Locked needs L = 2 windows of
exactly W with REF low at every FB edge; while locked, an FB edge that reads REF high raises lol,
as LKW does in integer mode.

The search in fractional mode counts every window over 2W = 128 reference cycles (FW = 2) and
judges it against 128: a bit is kept on a count at or below 128, the ring-not-running check is
a count below 64, the tolerance 16. The last step differs: where the code kept, c, counted at or
below 128 and c + 1 counts above it, the search ends on c only if c counted exactly 128, and on
c + 1 otherwise, though c be nearer; in every other case c + 1 is kept only if strictly nearer,
as in integer mode. A target between two bands' VPRE frequencies then locks in the faster band,
clear of the slower band's flat fast end when the ring slows with heat and a low supply. A
relock in fractional mode runs the whole search (B, then five counts) in place of the scan of
c - 1, c and c + 1, so that it makes the same choice. Each search step takes S + 128 cycles: a
fractional lock from reset takes about 1.28 us more than with 64: worst over the model's
fractional targets and ICP codes 4.236 us at tt, 4.492 us at ss and 3.980 us at ff (row
frac_lock_time, the model bench with each corner's measured offset, CI run; at most 5 us).

The logic's timing parameters, in reference cycles of 4 ns (`rtl/bora_pkg.sv`): count window
W = 64 (the search's windows FW x W = 128 in fractional mode), bias wait B = 80, first search settle S0 = 16, later settles S = 16, lock windows L = 2,
search tolerance TOL = 8, unsettled windows before a relock P = 4, windows before "no lock"
TW = 12.

## 4. Start-up and calibration

### Normal operation

The times below are at tt, N = 16, ICP code 1, from the model's twin of the logic closed round
the model's loop at the block measurements of `model/corners` (run build/b2/lock,
2026-12-21), and from the logic's parameters above.

| step | what happens | how long |
|---|---|---|
| 1. reset | rst_n low sets every register to its reset value: enabled, auto-relock on, N = 16, ICP code 1, band 8. Its release takes two clk_ref edges | 8 ns |
| 2. enable | CTRL.EN is 1 from reset, so the sequencer leaves OFF at the first edge: `en` and `pre` rise. To keep BORA off, write CTRL = 0 | one cycle |
| 3. preset (BIAS) | the bias starts; PRE holds VCTRL and the R1-C1 node at VPRE, the VCTRL of mid-window; pump off | B = 80 cycles, 320 ns (the settling runs need 277.5 ns at ss and 119.0 ns at ff: build/w1/settle_ss, build/w1/settle_ff, 2026-12-22, the unit-stack bias) |
| 4. band search (SEARCH) | binary over the four trim bits from code 8: each step settles, then counts FB edges for W = 64 reference cycles; a count at or below 64 keeps the bit. Then one more count at code c + 1, keeping whichever count is nearer 64. At tt the counts were (8, 68), (4, 53), (6, 60), (7, 64), (8, 68): code 7 (the search run on the ring's frequency at each code's VPRE in build/b2/power, 2026-12-21) | S0 + 5 W + 4 S = 400 cycles, 1.60 us; the loop closes at 1.92 us |
| 5. closing the loop (CLOSE) | PRE falls and the pump is enabled, with VCTRL and C1 already at VPRE | one cycle |
| 6. lock detect (WAIT_LOCK) | each window of 64 cycles is good if it counts exactly 64 FB edges and LKW stayed low (no pump pulse about 100 ps longer than the reset overlap: 97.5 ps at tt). Locked after L = 2 good windows in a row; the first windows after the close are not good while the loop pulls in | locked at 2.948 us (cycle 737), four windows after the close. Worst over N = 14 to 18 and ICP 0 to 3: 2.948 us at tt and ff, 3.204 us at ss (release run, row lock_time) |
| 7. CKOEN | `ckoen` rises with `locked`; the buffer retimes it on the ring's own clock and passes whole pulses only. CKO is low from reset until then: while `en` is low the buffer holds CKO low itself (the stopped ring does not clock its retiming), and after `en` rises the gate opens only through CKOEN (row early_cko: no CKO pulse before CKOEN at tt, ss and ff, the buffer's latch preset open, build/h2/gate_tt, ss, ff) | at lock |

On transistors, the loop started at its lock point with REF 5 ps after FB at the PFD settles
within 0.5 ps over 20 cycles by cycle 25 at tt and 35 at ss and ff (CI run), from a lock point
read in the loop's own context (a run with the filter held there; note [Loop bench: at tt the
loop from its lock point took 85 cycles to settle](notes/loop-tt-slow-tail.md)). As CKOEN rises, the buffer's gate
moves the ring by about 50 ppm and FB by about 0.6 ps (build/exp/ckoen), a disturbance that the
loop takes out in its slow tail (note [Loop bench: the loop waited for CKOEN's
gate](notes/loop-ckoen-frequency.md)). The whole close from VPRE on
transistors settled by cycle 250 at tt (build/e/exp/vpre_tt), on one run only.

### Special cases

| case | what BORA does | what you do |
|---|---|---|
| a lone cycle slip while locked | the running sum of (count - 64) is nonzero at two window ends, or LKW rose in a window (a slip that the loop wins back inside one window, as at ff): `lol` rises, the loop stays closed and locked, CKO keeps running | read STATUS; write STATUS.LOL = 1 to clear it |
| loss of lock that persists (sum of count errors reaches ±2, or 4 unsettled windows in a row) | `lol` and ERR.LOCK rise, `locked` and CKOEN fall, with CTRL.AR set or clear. With CTRL.AR set: a relock search with PRE high, a first wait of B (320 ns, since VCTRL may sit at a rail), then counts at c - 1, c and c + 1, keeping the nearest; if none is within one count, the whole binary search follows. Without AR: back to WAIT_LOCK in the same band | nothing with AR set. By the logic's parameters the relock closes B + W + 2 (S + W) = 304 cycles (1.22 us) after the loss, and locks two to four windows later: about 1.7 to 2.3 us |
| band override | with CTRL.OVR set, the next sequence start (a write of N, or CTRL.EN 0 then 1) and every relock count once at BAND.OVR_CODE and close there; the count's distance from 64 is not judged. A band that cannot reach N x 250 MHz never locks: after 12 windows `lol` and ERR.LOCK rise and, with AR, the same band is tried again | write BAND[7:4], then CTRL with OVR; watch STATUS.LOCKED |
| writing N while locked | a valid N (14 to 18) restarts from BIAS: CKO stops, and the whole search runs again (the lock-from-reset time, up to 3.2 us). Another value is refused: N and the lock are kept and ERR.N rises | write NDIV; wait for LOCKED |
| writing ICP | takes effect at once, no restart; every code holds the bandwidth and phase-margin rows | |
| a missing FB (the ring or the divider not running) | in SEARCH a count below 32: ERR.RUN and a restart from BIAS, repeated while FB is absent. While locked, the count falls to 0: loss of lock and a relock, whose count restarts from BIAS | read ERR.RUN |
| railed control (VCTRL at a rail, the band wrong) | the counts leave 64, and LKW stays high, so the loop never reads locked; after 12 windows (3.1 us) `lol`, ERR.LOCK and, with AR, a relock search. The divider works up to 190 % above the ring's fastest (code 15, VCTRL at VSS), so a railed loop still counts true | nothing with AR set |
| a search whose best count is off by more than 8 | ERR.CAL and a restart from BIAS | read ERR.CAL |

The logic bench closes `bora_ctrl` round the model at every corner in 47 cases, among them
`fb_absent`, `railed_slow`, `railed_fast`, `slip_once`, `ckoen_gating`,
`relock_tries_neighbours`, `lock_after_pullin` and twelve with AR clear (FB stopped, the loop
railed slow and fast, a lone slip, at each corner); a monitor fails any case at a REF edge with
`ckoen` high and `locked` low. None failed (build/i14/logic, 2026-12-22).

## 5. Results

<!-- results: from the CI run of commit 626eb55 -->

The table below is signoff's table from the CI run on a clean clone of commit 626eb55 (`.ci/run`,
which runs `signoff run signoff/bora.toml`; 2026-12-23; logs in build/ci/626eb55), copied as
written. Every row is met, the fractional mode's four rows among them (the last four). Random jitter is the model's ESTIMATE, with the reference taken as noiseless. How each
binding margin moves at twice the wire load is in the [wire-load report](wire_load.md), from the
same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low end of the continuous range that the bands cover inside the control window, -40 to 125 C | at most 3.5 | 2.2131 | GHz | ff | 1.7794 | 2.2131 | met on the schematic |
| High end of the continuous range that the bands cover inside the control window, -40 to 125 C | at least 4.5 | 5.5316 | GHz | ss | 5.5316 | 7.0005 | met on the schematic |
| Least overlap of adjacent bands inside the control window, as a share of a band's range | at least 10 | 69.931 | % | ss | 69.931 | 78.988 | met on the schematic |
| Frequency pushing at fixed VDD-referred control, worst lock point | at most 0.5 | 0.2503 | %/% | ff | 0.18372 | 0.2503 | met on the schematic |
| Margin left in the band that the search picks, searched at any of -40, 40 and 125 C and either supply end, held at the others, worst N | at least 0 | 3.6707 | % | ss | 3.6707 | 8.9653 | met on the schematic |
| Low end of the covered range, worst of the mismatch seeds | at most 3.5 | 2.5026 | GHz | ff | 2.1904 | 2.5026 | met on the schematic |
| High end of the covered range, worst of the mismatch seeds | at least 4.5 | 4.9769 | GHz | ss | 4.9769 | 6.4627 | met on the schematic |
| Least adjacent-band overlap, worst of the mismatch seeds | at least 10 | 62.2 | % | ss | 62.2 | 77.192 | met on the schematic |
| Least closed-loop -3 dB bandwidth over N = 14 to 18, every ICP code and every lock point that the search and a later drift can reach | at least 3 | 3.1634 | MHz | ss | 3.1634 | 4.6613 | met on the schematic |
| Greatest closed-loop -3 dB bandwidth over N = 14 to 18, every ICP code and every lock point that the search and a later drift can reach | at most 8 | 6.9605 | MHz | ff | 5.3671 | 6.9605 | met on the schematic |
| Least phase margin over N = 14 to 18, every ICP code and every lock point that the search and a later drift can reach | at least 50 | 58.686 | deg | ff | 58.686 | 60.384 | met on the schematic |
| Deterministic jitter, peak to peak, for a 2 mV 20 MHz sine on VDD | at most 35 | 10.447 | ps | ss | 5.345 | 10.447 | met on the schematic |
| Integrated random jitter, 10 kHz to 125 MHz (estimate) | at most 5 | 3.2796 | ps | ss | 2.3733 | 3.2796 | met on the schematic |
| Integrated random jitter, stretch goal (estimate) | at most 4 | 3.2796 | ps | ss | 2.3733 | 3.2796 | met on the schematic (stretch) |
| Lock from reset, band search included, worst N | at most 5 | 3.204 | us | ss | 2.948 | 3.204 | met on the schematic |
| Divider's highest correct input frequency at every N over the ring's highest (top code, VCTRL at VSS), least of -40, 40 and 125 C | at least 10 | 191.36 | % | ss | 191.36 | 287.96 | met on the schematic |
| Output frequency error at the settled end, N = 16, typical | at most 100 | -4.2921 | ppm | tt | -4.2921 | -4.2921 | met on the schematic |
| Output frequency error at the settled end, N = 16 | at most 100 | -4.2921 | ppm | tt | -8.4746 | -4.2921 | met on the schematic |
| Reference spur at the settled end of the loop run | at most -32 | -80.953 | dBc | ss | -84.352 | -80.953 | met on the schematic |
| Supply power of the transistor loop, typical | at most 12 | 6.3276 | mW | tt | 6.3276 | 6.3276 | met on the schematic |
| Model against transistors after a 25 ps reference step, largest difference as a share of the step | at most 20 | 2.3139 | % | ff | 1.264 | 2.3139 | met on the schematic |
| Static phase error at the PFD, slow corner, before any trim | at most 10 | -1.7343 | ps | ss | -1.7343 | -1.7343 | met on the schematic (stretch) |
| Failing tests of the logic bench | at most 0 | 0 | tests | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 0.1927 | ns | tt | 0.1927 | 0.1927 | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.0193 | ns | tt | 0.0193 | 0.0193 | met |
| Design-rule errors left after detailed routing | at most 0 | 0 | errors | tt | 0 | 0 | met |
| cover_low_2w | at most 3.5 | 2.2061 | GHz | ff wscale=2 | 1.7735 | 2.2061 | met on the schematic (stretch) |
| cover_high_2w | at least 4.5 | 5.5153 | GHz | ss wscale=2 | 5.5153 | 6.9847 | met on the schematic (stretch) |
| band_overlap_2w | at least 10 | 69.346 | % | ss wscale=2 | 69.346 | 78.998 | met on the schematic (stretch) |
| pushing_2w | at most 0.5 | 0.2531 | %/% | ff wscale=2 | 0.18643 | 0.2531 | met on the schematic (stretch) |
| temp_hold_2w | at least 0 | 3.339 | % | ss wscale=2 | 3.339 | 9.1133 | met on the schematic (stretch) |
| phase_margin_2w | at least 50 | 58.649 | deg | ff wscale=2 | 58.649 | 60.385 | met on the schematic (stretch) |
| supply_jitter_2w | at most 35 | 11.116 | ps | ss wscale=2 | 5.3566 | 11.116 | met on the schematic (stretch) |
| random_jitter_2w | at most 5 | 3.2687 | ps | ss wscale=2 | 2.4003 | 3.2687 | met on the schematic (stretch) |
| CKO pulses before CKOEN rises, from power-up with EN low | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| Margin left in the band that the search picks in fractional mode, worst of every band's switch targets and the 62.5 MHz grid, searched at any of -40, 40 and 125 C and either supply end, held at the others | at least 0 | 0.90406 | % | ss | 0.90406 | 5.9614 | met on the schematic |
| Integrated random jitter in fractional mode, 10 kHz to 125 MHz, the modulator's quantisation included, worst fractional target and ICP code (estimate) | at most 5 | 3.6435 | ps | ff | 3.3447 | 3.6435 | met on the schematic |
| Lock from reset in fractional mode, band search included, worst target | at most 5 | 4.492 | us | ss | 3.98 | 4.492 | met on the schematic |
| FB periods that are not N(k) VCO periods, over a seeded sequence of N(k) in 11..22 with P and EXT changed at the update window's edges, -40 and 125 C | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |

The loop rows at N = 16 on transistors, by corner (same run): tt -4.29 ppm, -83.0 dBc, static
phase error -1.40 ps, model against transistors 1.26 %, 6.33 mW; ss -4.69 ppm, -81.0 dBc,
-1.73 ps, 1.35 %, 5.65 mW; ff -8.47 ppm, -84.4 dBc, -2.14 ps, 2.31 %, 7.76 mW.

Supply and random jitter are the worst over every operating point that the model judges (each
N's lock point and the codes a drift can reach, all four ICP codes), each with the ring's supply
sensitivity S (each point's own ring run) and the bias's noise measured at that point (same run).
Supply jitter: 5.35 ps at tt (N 15, code 6, VCTRL 0.357 V, ICP 3, S 0.102 %/%), 10.45 ps at ss
(N 18, code 10, 0.223 V, ICP 3, S 0.203 %/%), 10.36 ps at ff (N 17, code 6, 0.335 V, ICP 3,
S 0.205 %/%); the transistor loop with 2 mV at 20 MHz on VDD at ff's point gave 10.18 ps at CKO,
-1.8 % (a design run, `benches/ripple_run.py`). Random jitter: 2.78, 3.28 and 2.37 ps, each at
N 14 and ICP 0. On the bias before, a design run, the transistor
loop at tt's then worst point with 2 mV at 20 MHz on VDD, two runs from one start with their
output edges subtracted, gave 4.79 ps peak to peak at CKO against the model's 4.84 ps there
(`benches/ripple_run.py`, build/i14/ripple_tt_n14, 2026-12-22); it was not run again on the
unit-stack bias.

## 6. What changed at 0.7 V and why

At 0.7 V, and 0.665 V at the slow corner, a stack of two devices with a resistor has little
room left. Each choice below is what that left room for.

### Headroom for the starving devices

- **The choice.** Each starving device of a stage is two 20 nm devices in series (a 40 nm
  channel), wide and lightly starved: NMOS 300 fins, PMOS 400 fins a stage, each 1:3 with the
  bias's diode stacks; the ring runs near 4 GHz on about 0.94 mA
  ([bora_vco_stage](blocks/bora_vco_stage.md)). In the pump nothing but mirror and cascode is in
  series with the output: the cascodes are the pulse switches ([bora_cp](blocks/bora_cp.md)).
  The control PMOS is a super-low-threshold device, so that it still conducts at the window's
  top.
- **Why at 0.7 V.** At ss (0.665 V, 125 C) starving devices of 200 and 260 fins left the VP
  mirror's stack 0.24 V and near triode, and pushing reached +0.41 %/% against the 0.5 %/% row
  (note [Ring stage: starving devices short of headroom at ss](notes/vco-stage-headroom.md)). A
  pulse switch in series with each pump output cut the control window to 0.175 to 0.505 V at tt,
  and at ss the pump's input mirror fell into triode (note
  [bora_cp: series pulse switches cost the window its headroom](notes/cp-switch-headroom.md)).
- **What you get.** The control window, where the pump's UP and DN currents stay within ±10 % of
  mid-window, is 0.105 to 0.565 V at tt, 40 C, 0.107 to 0.533 V at ss and 0.112 to 0.598 V at ff
  (oscillator bench, CI run). Pushing is at most 0.25 %/% at the three corners (tt, ss, ff)
  (release run).
- **What it costs.** Wide devices make each ring node about 50 fF, so the ring needs about
  0.94 mA near 4 GHz, and each of the bias's two diode stacks, at 3:1, three times that. The
  control PMOS has only 0.3 to 0.4 V for its Vsg and its resistor and works in weak or moderate
  inversion, so the frequency drifts with temperature at a fixed control (note
  [Bias: a stronger control PMOS doubled the temperature drift](notes/bias-ctrl-ptat.md)). Only
  about 0.46 V of VCTRL is usable, and Kvco bends across it: -3.4 GHz/V at mid-window, -1.5 and
  -1.3 GHz/V at its ends in band 7 at tt, 40 C ([the tuning sweep](#9-plots)).

### Supply compensation

- **The choice.** The filter holds VDD - VCTRL, so supply ripple above the loop bandwidth leaves
  the control PMOS's current alone (the architecture, "Loop sign, references and gain"). The
  ring's own pushing is cancelled by a share of the bias current that tracks VDD:
  I_share = (VDD - VN) / Rs, one untrimmed 295 ohm resistor (x rscale), about 1.2 mA of the VN
  stack's about 2.8 mA at tt, code 7 (the netlist's sizes). One resistor puts its pole at VN, in
  the GHz, far above the 80 MHz that the jitter budget asks of it.
- **Why at 0.7 V.** A ring at fixed current slows as VDD rises: -1.16 %/% at 0.6 mA and -0.69 %/%
  at 1.2 mA (note [Bias: pushing grew with the trim code](notes/bias-pushing-code.md)), over the
  0.5 %/% row. A share in proportion to the ring current over-compensated the high codes, so the
  share is about constant in absolute terms.
- **What you get.** Pushing at the worst lock point is 0.184 %/% at tt, 0.232 at ss and 0.250 at
  ff, the three corners (release run). At the crossing of slow transistors with low R and C,
  pushing reaches 0.495 %/% (-40 C, N 15), and at fast transistors with high R and C 0.462 %/%
  (40 C, N 14), both inside the 0.5 %/% row ([crossing cases](crossings.md), oscillator bench on
  this bias, runs build/w1/cross/osc_ss_rlo and osc_ff_rhi, 2026-12-22): budget supply-induced
  frequency modulation from these, not from the corners' figures. Deterministic jitter for 2 mV
  at 20 MHz on VDD is 5.31, 10.46 and 13.07 ps p-p at the worst operating point of each corner,
  against 35 ps (release run).
- **What it costs.** The share draws current that the ring does not need for speed. Its balance
  is set once for ss against ff, so pushing still moves with code and corner, and the band plan
  has to hold the whole supply range times the pushing (design review, finding S1).

### Band count and trim range

- **The choice.** Sixteen bands from a 4-bit switched-resistor trim of the Vgs/R core: a base leg
  of 2.5 kohm and binary legs of 1.6 k, 800, 400 and 200 ohm (x rscale); each code adds about
  Vgs(N1)/1.6 kohm, 0.2 mA, of core current ([bora_vco_bias](blocks/bora_vco_bias.md)). The codes
  were planned to span at least 2.3 times at fixed control: 1.29 (3.5 to 4.5 GHz) x 1.2 (process)
  x 1.5 (resistors at ±20 %).
- **Why at 0.7 V.** The control PMOS has too little headroom for strong degeneration, so the
  loop tunes only about 0.46 V of VCTRL: band 7 at tt, 40 C spans 4.73 to 3.45 GHz across the
  window, with Kvco -3.4 GHz/V at mid-window (tuning sweep, build/tuning, 2026-12-23). The
  process, temperature and resistor spread is much wider, so the trim does the coarse tuning and
  the loop the fine. The bands must overlap by at least 2/W + 2D, the count's resolution
  plus twice the drift over temperature and supply (design review, findings R1 and S1).
- **What you get.** The bands cover 1.98 to 6.25 GHz at tt, 1.78 to 5.53 at ss and 2.21 to
  7.00 GHz at ff at their worst temperature, adjacent bands overlap by at least 69.9 % of a band's
  range, and the band the search picks holds N x 250 MHz inside the window at every other
  temperature and supply end with at least 3.67 % to spare (release run). N = 16 locks in band 7
  at tt, 8 at ss and 5 at ff at 40 C (oscillator bench, CI run). Under a 20 mV sigma threshold
  offset on every transistor, the worst of 16 fixed seeds covers 2.29 to 5.79 GHz at tt, 2.19 to
  4.98 at ss and 2.50 to 6.46 at ff, with at least 62.2 % overlap (release run, the mismatch
  rows).
- **What it costs.** A band search at every start (1.6 us of the 2.95 us lock at tt). The codes
  reach 7.6 GHz at ff, so the divider must divide correctly up to the ring's top (191 % margin,
  release run). Mismatch: with the core's copy pair as two large devices, one offset moved the
  pair's ratio by tens of percent in their weak to moderate inversion, and the worst seed's bands
  ended at 3.48 GHz at ss. The pair is now eight 40 nm unit stacks a side, at more overdrive than
  900 fins at 20 nm, and the VN stack, the VP mirror and the VP diode six unit stacks each; one
  20 mV offset on one unit moves the ring current by 0.4 to 2 % where one on a whole device moved
  it by 10 to 13 % (note [Bias against mismatch: the copy pair as unit stacks costs three quarters
  more ring CPU](notes/bias-mismatch-unit-pair.md)). The bias has 93 transistors instead of 27:
  the mismatch mode, which writes every unit as its own instance, costs 9.2 to 9.4 CPU-minutes a
  corner against 5.7 to 6.7 (CI run), and the other benches draw each unit group as one instance
  with m, at the old cost. The filter's C1 went from 68 to 72 pF with it, for the phase margin at
  ff (58.6 deg with 68 pF).

### Filter values

- **The choice.** R1 = 2.7 kohm in series with C1 = 72 pF, and C2 = 4.3 pF, from VCTRL to VDD
  (x rscale, x cscale): a crossover near 3.5 MHz, the zero a little under a quarter of it
  (0.82 MHz; 0.87 MHz with the first C1 of 68 pF) and the pole at four times it (14 MHz). The pump mirrors the ring's current, Icp = k x I_ring / 20 with
  k = (20 + code) / 24, and the control PMOS is degenerated by Rd = 250 ohm, so the loop gain is
  about k x fref x R1 / Rd whatever N, band, process and resistor spread (design review,
  finding R6). At tt it moves 1.3 % over N = 14 to 18 (`benches/loop_gain.py`,
  build/loop_gain/tt).
- **Why at 0.7 V.** The control PMOS's Vsg is VDD - VCTRL, a few hundred mV: a filter to VSS
  would put the supply's ripple straight on it, so the filter and both its capacitors go to VDD.
  In a starved ring the bias's current noise is the ring's frequency noise, and the loop removes
  it only below its bandwidth, so the loop is as wide as the 3 to 8 MHz row allows (design
  review, findings R10 and V4). The spread of corners and ICP codes then fills
  most of the row's 2.67 times (design review, finding V1).
- **What you get.** 3.16 to 6.96 MHz over N, ICP code, lock point and the three corners (tt, ss,
  ff), phase margin at least 59.5 deg; random jitter 3.24 ps at worst (ESTIMATE), 45 % of its
  variance the bias's (release run; [bora_vco_bias](blocks/bora_vco_bias.md), "Noise").
- **What it costs.** 76.3 pF of capacitor: 7,630 of the estimated 8,245 um^2 of the analog
  blocks ([area report](area.md), an estimate at an assumed 10 fF/um^2). The least bandwidth,
  at ss and ICP code 0, is 5.4 % inside the row, and 1.1 % at twice the wire load
  ([wire-load report](wire_load.md)). The quieter bias that the jitter row needed at this
  bandwidth draws 9.08 mA (6.4 mW) at tt, 40 C, N = 16 (oscillator bench, CI run), against the
  3.5 mW that the architecture's budget gave ring and bias.

## 7. Area

Area is reported, not binding. The [area report](area.md) (generated by `doc/area.py` from the
netlists) counts transistors by fin count and capacitors at a stated density; each figure is an
ESTIMATE, not a layout. The analog blocks: 470 transistors of 34,053 fins, 198.6 um^2, and
80.5 pF of capacitors, 8,049 um^2 as MOS capacitors at an assumed 10 fF/um^2; in all about
8,247 um^2 (0.0082 mm^2), without resistors and routing. The filter's 76.3 pF is 93 % of it. As
MOM capacitors at 2 fF/um^2 the capacitors alone would take about 40,243 um^2. The bias's unit
stacks count as 93 transistors (27 before), each unit a device.

The logic, `bora_ctrl`, routed by the kit's stock OpenROAD flow on asap7 (`signoff sim
signoff/bora.toml`, CI run of commit 626eb55, build/ci/626eb55, 2026-12-23), with the
fractional mode's modulator: 2117 cells of 246.4 um^2 (tie cells counted; taps and fillers not),
on a die of 945.9 um^2 at 30 % utilisation
([bora_ctrl](blocks/bora_ctrl.md)). These are the flow's figures, not estimates.

## 8. Power by block

From the [power report](power.md) (generated by `benches/power_split.py`, `make power`; run
build/power, 2026-12-23, the unit-stack bias): each block's own supply in the transistor loop at tt, N = 16,
4 GHz, band 7, averaged over reference cycles 10 to 20 after a start at the lock point.

| block | power (mW) | share | budget in the architecture (mW) |
|---|---|---|---|
| ring with its bias and output inverter (`bora_vco`) | 6.203 | 98.0 % | 3.5 |
| output buffer into 20 fF (`bora_buf`) | 0.059 | 0.9 % | 0.3 |
| pump, locked, with its reference current I_BCP (`bora_cp`) | 0.056 | 0.9 % | 0.1 |
| divider at 4 GHz (`bora_div`) | 0.006 | 0.1 % | 0.6 |
| PFD at 250 MHz (`bora_pfd`) | 0.003 | 0.04 % | 0.03 |
| filter (`bora_lf`) | 0.000 | 0 % | |
| **sum** | **6.326** | 100 % | 4.53 |

The sum is 0.1 % under the loop bench's 6.33 mW (release run, row power). The logic is not in it: the
flow puts it at 0.131 mW at the TT Liberty, both clocks at 250 MHz and inputs toggling in 10 % of
cycles (build/a/sim_final, 2026-12-21), inside its budget of 0.2 mW. The ring and its bias take 98 %: the bias runs at three times its first
current for noise (see [Known limits](#10-known-limits)).

## 9. Plots

![frequency and Kvco against VCTRL at tt, 40 C](plots/vco_kvco_tt.png)

Frequency and Kvco against VCTRL at tt, 40 C, every code, 11 points across the control window
of 0.105 to 0.565 V (`make tuning`, run build/tuning, 2026-12-23, the unit-stack bias; Kvco from
the slope between points). Kvco is steepest near mid-window, -3.0 to -3.4 GHz/V, and falls to
-0.9 to -2.1 GHz/V at the window's low end and -1.1 to -1.3 GHz/V at its high end. The loop's
bandwidth rows are judged at the lock points that the search and a later drift reach, near
mid-window.

![tuning curves at tt](plots/vco_tuning_tt.png)

The oscillator bench's band table at tt: -40, 40 and 125 C, codes 0 to 15, VCTRL at the control
window's ends and middle, 3.5 to 4.5 GHz shaded (the osc bench at tt in the CI run,
build/ci/9097620/spec/osc/tt, drawn by `python bora/oscplot.py` from its band_table.csv): cover
1.984 to 6.255 GHz, overlap 75.3 %, pushing 0.184 %/%, temp_hold +9.05 %.

![lock transient at tt](plots/lock_tt.png)

Lock at N = 16 at tt on transistors (`make run`, build/run/tt, 2026-12-23): VCTRL, FB - REF at
each reference edge and the supply power, from the lock point read in the loop with the filter
held, the filter held through the start and REF 5 ps after FB at the PFD; the settled window is
shaded and the 25 ps REF step dashed. Frequency error -1.88 ppm, reference spur -84.4 dBc,
static phase error -2.26 ps, 6.33 mW, model against transistors 1.56 %, as in the CI run.

![phase noise by source at ss](plots/phase_noise_ss.png)

Phase noise by source at ss, the corner of the largest random jitter (ESTIMATE; the model, the
reference taken as noiseless; `make plots` from `model/corners`, block measurements of
2026-12-22 for the unit-stack bias, runs build/corners/tt, ss, ff): N = 14, code 6, ICP 0;
3.24 ps rms, the bias 2.18 ps, the ring 2.22 ps.

![closed-loop response](plots/closed_loop.png)

Closed-loop response of the model at tt, ss and ff (`make plots`, same block measurements): the
narrowest and widest operating point of each corner over N = 14 to 18, every lock point that the
search and a later drift can reach and all four ICP codes; the 3 and 8 MHz limits dotted, -3 dB
solid.

## 10. Known limits

What is not met or not built, in plain words (the project's open list, `signoff/pending`).

- **The loop bench's transistor runs once stopped at reference edges** ("timestep too small"),
  cause not found. With an 80 ps edge from the ideal source into the REF driver and a 3 ps
  largest step every corner ran through in the CI run of commit 626eb55;
  another deck may bring the stop back.
- **The logic is larger than its budget.** Routed, it has 2117 cells against the 500 of its
  budget (CI run of commit 626eb55; 1251 before the fractional mode's modulator, registers and
  search), on 246 um^2 of cells; its timing
  closes at the slow and fast corners with no rule error.
- **The close from VPRE stands on one transistor run** (tt, settled by cycle 250). At the other
  corners only its first ten cycles are run on transistors.
- **Ring and bias draw 6.2 mW at tt** ([power by block](#8-power-by-block)), against the 3.5 mW that the architecture's budget gave
  them, to bring the bias's noise under its line. The specification's 12 mW row is met.
- **The least bandwidth has little margin.** 3.16 MHz at ss, ICP code 0, and 3.03 MHz at twice
  the wire load, against 3 MHz; in fractional mode it holds only with the search over 2W.
- **The fractional-N mode is half built.** The modulator, the logic's fractional mode, the divider
  that counts every modulus, the pump's offset and the model's quantisation noise stand with
  their rows; the transistor loop with the modulator acting in it, the fractional spurs and the
  folding of the modulator's noise are not built, nor this datasheet's fractional page.
- **The fractional lock window's margin.** In fractional mode FB must lead REF by 0 to 2 ns on
  every cycle; at ss with VCTRL at the control window's top the lead passes REF's fall by 44 ps
  (118 ps or more inside at the lock points); REF's duty cycle is taken as 50 %.
- **Random jitter is an estimate** from .noise and impulse sensitivity through the model, with
  the reference taken as noiseless.
- **No layout.** Every figure is on the schematic with twice the wire load standing in for
  layout.
- **The model's printed window-top figures at ff** read "no loop there", as its band fit turns
  its slope positive where the measured points still fall; the judged lock points lie inside.
