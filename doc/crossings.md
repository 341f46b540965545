# Crossing cases

Four cases beyond the specification's three corners, where process, supply, temperature and the
passives' spread do not move together. They are the `[[corner]]` entries of
`benches/crossings.toml`, which includes `signoff/bora.toml`; CI does not run them. (The file
stood in `signoff/` until 2026-12-22, when it left the folder whose every configuration CI runs;
the commands below name its new place, and notes written before then its old one.)

| Case | Process | VDD | Temp | rscale | cscale | What crosses |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | 1.2 | 1.1 | slow and cold |
| ff_hot | ff | 0.665 V | 125 C | 0.8 | 0.9 | fast and hot, low supply |
| ss_rlo | ss | 0.665 V | 125 C | 0.8 | 0.9 | slow transistors, low R and C |
| ff_rhi | ff | 0.735 V | -40 C | 1.2 | 1.1 | fast transistors, high R and C |

Each run is `signoff sim benches/crossings.toml BENCH --corner CASE --at wscale=1 -j 1 --out
build/l/BENCH_CASE`, on the sources of commit d92f71e exported with `git archive` to
build/l/src (the working tree held other helpers' unfinished edits). `--at wscale=1` runs each
bench once, at the specification's wire load; the `*_2w` rows that it also prints are then at
wscale 1 and are left out here. Figures are copied from each run's `command.log`.

## Which bench

| Block | Shortest bench that judges it | Why |
|---|---|---|
| PFD, filter, divider (2/3 cells), buffer | model (about 6 CPU-minutes) | it measures every block at the case, then the model; the loop bench (30+ CPU-minutes) measures the same blocks first |
| ring stage, bias, pump | oscillator (about 7 CPU-minutes) | their rows (cover, overlap, pushing, temp_hold) and the pump's control window; the model bench also measures them at the case's own temperature |

The loop bench was not run.

## Model bench, quieter bias

Run on the working tree of 2026-12-21, 12:20 to 12:40 UTC (the quieter bias of
doc/blocks/bora_vco_bias.md, the one committed with this file), with the two mends of the stops
below: a 1 nS shunt in the noise and frozen-point decks (bora/blocks_noise.py) and the ring runs'
rerun of steps short of edges (bora/oscsim.py, bora/blocks_loop.py). Each run is `signoff sim
benches/crossings.toml model --corner CASE --at wscale=1 -j 1 --out build/lead/cross/model_CASE`.

| Block | Case | Figure | Verdict | Run |
|---|---|---|---|---|
| model | ss_cold | bandwidth 4.70 .. 6.13 MHz; phase margin 58.8 deg; supply jitter 12.44 ps; random jitter 2.98 ps; lock 3.204 us; divider 190 % | met | build/lead/cross/model_ss_cold2 |
| model | ff_hot | bandwidth 4.85 .. 5.78 MHz; phase margin 57.9 deg; supply jitter 6.70 ps; random jitter 2.86 ps; lock 2.948 us; divider 255 % | met | build/lead/cross/model_ff_hot |
| model | ss_rlo | bandwidth 3.41 .. 4.35 MHz; phase margin 53.7 deg; supply jitter 12.78 ps; random jitter 3.38 ps; lock 3.204 us; divider 152 % | met | build/lead/cross/model_ss_rlo |
| model | ff_rhi | bandwidth 6.22 .. 7.83 MHz; phase margin 56.0 deg; supply jitter 19.42 ps; random jitter 2.59 ps; lock 2.948 us; divider 417 % | met; the greatest bandwidth 0.17 MHz inside 8 MHz | build/lead/cross/model_ff_rhi |

The first try at ss_cold (build/lead/cross/model_ss_cold) stopped in the bias's noise run: its
operating point failed at ss and -40 C (trouble with the bias's enable node); with the 1 nS shunt
the same deck converged and its noise moved by under 3e-4 of itself (build/lead/cross/nz).

## Model bench, first bias (commit d92f71e)

Verdicts are against the specification's limits; "works" marks a block measurement with no
limit of its own.

| Block | Case | Figure | Verdict | Run |
|---|---|---|---|---|
| PFD | ss_cold | reset 110.5 ps; LKW high at +134.9 and -134.8 ps and with FB missing | works | build/l/model_ss_cold |
| pump | ss_cold | window 0.085 .. 0.560 V (ICP 1), UP 32.14, DN 32.22 uA at mid-window | works | build/l/model_ss_cold |
| ring and bias | ss_cold | codes 0 .. 15 span 1.620 .. 6.022 GHz in the window at -40 C; N = 16 at code 9, 0.357 V, Kvco -2.99 GHz/V; S at 20 MHz 0.236 %/% | works | build/l/model_ss_cold |
| divider | ss_cold | delay 33.1 ps; 190 % over the ring's top (divider_speed) | met (at least 10 %) | build/l/model_ss_cold |
| buffer | ss_cold | output inverter and buffer 23.75 ps | works | build/l/model_ss_cold |
| noise part, model | ss_cold | stopped: the frozen points' operating point failed (run `freeze`) | not measured (stop) | build/l/model_ss_cold |
| pump | ff_hot | window 0.125 .. 0.510 V (ICP 1), UP 54.61, DN 54.49 uA | works | build/l/model_ff_hot |
| ring and bias | ff_hot | codes 0 .. 15 span 2.197 .. 6.691 GHz at 125 C; N = 16 at code 5, 0.287 V, Kvco -3.39 GHz/V; S 0.121 %/% | works | build/l/model_ff_hot |
| PFD | ff_hot | reset 76.1 ps; LKW high at +69.5 and -69.5 ps and with FB missing | works | build/l/model_ff_hot |
| divider | ff_hot | delay 24.4 ps; 254 % over the ring's top | met | build/l/model_ff_hot |
| buffer | ff_hot | 18.67 ps | works | build/l/model_ff_hot |
| model | ff_hot | bandwidth 4.84 .. 5.75 MHz; phase margin 57.9 deg | met (3 to 8 MHz, at least 50 deg) | build/l/model_ff_hot |
| model | ff_hot | supply jitter 6.64 ps p-p; random jitter 4.51 ps rms (estimate) | met (35 ps, 5 ps); stretch 4 ps missed | build/l/model_ff_hot |
| model | ff_hot | lock from reset 2.948 us | met (5 us) | build/l/model_ff_hot |
| pump | ss_rlo | window 0.135 .. 0.485 V (ICP 1), UP 51.29, DN 51.40 uA | works | build/l/model_ss_rlo |
| ring and bias | ss_rlo | codes 0 .. 15 span 2.482 .. 6.724 GHz at 125 C; N = 16 at code 4, 0.343 V, Kvco -3.16 GHz/V; S 0.242 %/% | works | build/l/model_ss_rlo |
| PFD | ss_rlo | reset 110.1 ps; LKW high at +69.5 and -69.5 ps and with FB missing | works | build/l/model_ss_rlo |
| divider | ss_rlo | delay 34.5 ps; 152 % over the ring's top | met | build/l/model_ss_rlo |
| buffer | ss_rlo | 24.37 ps | works | build/l/model_ss_rlo |
| model | ss_rlo | bandwidth 3.40 .. 4.34 MHz; phase margin 53.7 deg | met | build/l/model_ss_rlo |
| model | ss_rlo | supply jitter 12.79 ps p-p | met | build/l/model_ss_rlo |
| model | ss_rlo | random jitter 5.44 ps rms (estimate; bias 4.77 ps, 77 % of the variance) | **missed** (5 ps) | build/l/model_ss_rlo |
| model | ss_rlo | lock from reset 3.204 us | met | build/l/model_ss_rlo |
| pump | ff_rhi | window 0.080 .. 0.640 V (ICP 1), UP 37.55, DN 37.57 uA | works | build/l/model_ff_rhi |
| ring and bias, and all after | ff_rhi | stopped: band run, step 19 (code 3, VCTRL 0.5865 V), two rising edges | not measured (stop) | build/l/model_ff_rhi |

## Stops and misses

- **ss_cold, model bench stopped** in its noise part: the operating point of the frozen
  switching points (run `freeze`) failed at ss and -40 C. A numerical stop, not a block's: the
  same deck converges with a 1 nS shunt. Note "Model bench: no operating point for the frozen
  points at the ss_cold crossing". Mend: rshunt = 1e9 in the freeze deck, bora/blocks_noise.py;
  run again above on the quieter bias.
- **ff_rhi, model bench stopped** in its band run: the ring at codes 2 to 15 near the window's
  top (VCTRL 0.5865 and 0.64 V) runs 1 to 6 % under the bench's fixed frequency floor, so a
  step held two rising edges. The ring works at every step. Note "Model bench: the band run
  stopped at the ff_rhi crossing". Mend: the ring runs (bora/oscsim.py, bora/blocks_loop.py) run a
  step short of edges again, longer; run again above on the quieter bias.
- **ss_rlo, random jitter 5.44 ps** (estimate) over the 5 ps row, the bias 77 % of the variance:
  the same cause as the ss corner's 7.09 ps; 3.38 ps with the quieter bias, above.

## Runs on patched copies (diagnosis)

Each ran on a copy of build/l/src with one line changed; neither change is in the product.

| Case | Copy | Change | Figures | Verdict | Run |
|---|---|---|---|---|---|
| ss_cold | build/l/srcq | freeze deck `rshunt=1e9` | bandwidth 4.64 .. 6.12 MHz; phase margin 58.8 deg; supply jitter 12.67 ps; random jitter 5.33 ps (bias 4.96 ps, 87 %); lock 3.204 us; divider 190 % | random jitter **missed** (5 ps); the rest met | build/l/diag_rshunt_model_ss_cold |
| ff_rhi | build/l/srcp | `f_floor` x 0.85 | bandwidth 6.19 .. 7.78 MHz; phase margin 56.1 deg; supply jitter 19.27 ps (S 0.391 %/% at 20 MHz); random jitter 4.65 ps; lock 2.948 us; divider 417 % | met; random jitter stretch (4 ps) missed | build/l/diag_floor_model_ff_rhi |

Read from the same runs, printed and not judged: at ss_cold and ff_rhi the bands flatten at the
window's top, where the control PMOS is nearly off (ff_rhi, code 12: -0.26 GHz/V between 0.5865
and 0.64 V, against -3.06 GHz/V at the N = 16 lock point; ss_cold, code 9: -0.73 GHz/V between
0.515 and 0.560 V), and the spline through the band's points turns its slope positive there
(+0.385 and +0.287 GHz/V at N = 16's code), as the pending item band_fit_ends says of ff. At
ff_rhi the top code at VPRE reaches 4.428 GHz at 125 C and 0.735 V, under N = 18's 4.5 GHz: the
search's last step there rests on the loop pulling VCTRL down, inside code 15's band.

## Oscillator bench, unit-stack bias

The bias's shortest bench at each case once more, on the bias of commit fd76a5b (the core's copy
pair as eight 40 nm unit stacks a side, the VN stack, VP mirror and VP diode as six unit stacks,
C1 72 pF) and the window deck's sweeps from mid-supply, run on the working tree of that commit
on 2026-12-22. Each run is `signoff sim benches/crossings.toml osc --corner CASE --at wscale=1
-j 1 --out build/w1/cross/osc_CASE`, four side by side; figures copied from each run's
`command.log`. As before, each run covers -40, 40 and 125 C and both supply ends, so ss_cold's
figures are the ss corner's.

| Block | Case | Figure | Verdict | Run |
|---|---|---|---|---|
| ring, bias, pump | ss_cold | cover 1.779 .. 5.532 GHz; overlap 69.9 %; pushing 0.232 %/%; temp_hold +3.67 % | met | build/w1/cross/osc_ss_cold |
| ring, bias, pump | ff_hot | cover 2.194 .. 6.757 GHz; overlap 75.9 %; pushing 0.154 %/%; temp_hold +8.98 % | met | build/w1/cross/osc_ff_hot |
| ring, bias, pump | ss_rlo | cover 2.470 .. 6.645 GHz; overlap 65.3 %; pushing 0.495 %/% (-40 C, N 15); temp_hold +5.33 % | met; pushing 0.005 %/% inside its limit | build/w1/cross/osc_ss_rlo |
| ring, bias, pump | ff_rhi | cover 1.551 .. 4.973 GHz; overlap 82.6 %; pushing 0.462 %/% (-0.462, 40 C, N 14); temp_hold +4.93 % | met; cover_high 0.47 GHz over 4.5 | build/w1/cross/osc_ff_rhi |

Against the bias before (the section below): at the specification's corners pushing fell (ss
0.261 to 0.232 %/%), but at the two cases where the passives cross the transistors it rose,
ss_rlo from 0.477 to 0.495 %/% and ff_rhi from 0.432 to 0.462 %/%; which device moved the
balance that Rs sets was not looked into. They are not corners of the specification; ss_rlo's
pushing stands 1 % inside the row's limit. ff_rhi's temp_hold fell
from +6.31 to +4.93 %. CPU 3.0 to 3.7 minutes a run.

## Oscillator bench

Run at 12:00 UTC on a copy of the working tree of that time (build/l/src12; its file SNAPSHOT
lists the changed files and their checksums): the ring's bias then being redesigned, not
committed, and the oscillator bench rerunning steps short of edges. Each run covers -40, 40 and
125 C and both supply ends (temp_hold), whatever the case's own temperature, so ss_cold's figures
are the ss corner's (build/j/s1_osc_ss). The bias in that copy is the one committed with this
file (the same checksums).

| Block | Case | Figure | Verdict | Run |
|---|---|---|---|---|
| ring, bias, pump | ss_cold | cover 1.784 .. 5.532 GHz; overlap 69.4 %; pushing 0.261 %/%; temp_hold +3.06 % | met | build/l/osc_ss_cold |
| ring, bias, pump | ff_hot | cover 2.191 .. 6.751 GHz; overlap 76.0 %; pushing 0.139 %/%; temp_hold +9.48 % | met | build/l/osc_ff_hot |
| ring, bias, pump | ss_rlo | cover 2.478 .. 6.762 GHz; overlap 64.8 %; pushing 0.477 %/% (-40 C, N 14); temp_hold +5.93 % | met; pushing 0.023 %/% inside its limit | build/l/osc_ss_rlo |
| ring, bias, pump | ff_rhi | cover 1.549 .. 4.959 GHz; overlap 82.5 %; pushing 0.432 %/% (-0.432, 40 C, N 15); temp_hold +6.31 % | met; cover_high 0.46 GHz over 4.5 | build/l/osc_ff_rhi |

At ff_rhi the band table at -40 C ran a step again, longer (run bands_tm40_long1): the ring there
is under the bench's frequency floor, as in the model bench's stop above. The ring and bias
supply current at mid-window reads 6.2 to 9.7 mA (ss_cold), 7.7 to 11.2 (ff_hot), 5.8 to 9.0
(ss_rlo) and 9.4 to 13.4 mA (ff_rhi) over the lock points.
