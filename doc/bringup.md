# How BORA's loop was closed

The loop was closed first on behavioural views of every block (`spice/behav/`, the same ports as
the transistor cells), at N = 16 and tt, and then one block at a time was swapped for its
transistor cell, each swap keeping the ones before it. Every run is the loop bench
(`benches/pll_bench.py --loop`, outside signoff, `--behav` naming the cells still behavioural);
its folder is under build/dev/lead/ (2026-12-20) and is not committed. "Locked" means the
frequency error over the window before the REF step is under the row's 100 ppm.

The runs up to swap 5 used the bench's first form: a fixed 100 reference cycles before the step
(200 on a second try), REF a PWL source, the pump on from the start. Behavioural flip-flops
(XSPICE) move their edges to the time step, about 0.4 ps either way, so the PFD error of those
runs could not be flat within 0.5 ps; their lock is read from the frequency error. From swap 6
on, the bench stops ngspice every ten cycles and steps REF once the error is flat.

| step | transistor cells | run | frequency error | PFD error spread, 20 cycles | note |
|---|---|---|---|---|---|
| 0 | none | bl | 0.13 ppm | 0.78 ps after 200 cycles | locked; "Behavioural ring did not reach an operating point" first |
| 1 | filter | swap/1_lf | -0.11 ppm | 0.73 ps after 200 cycles | locked; "Loop run stopped on 'timestep too small'" first |
| 2 | + divider | swap/2_div | -26 ppm | 2.1 ps after 100 cycles | locked; a 35 mV step of VCTRL at the start, "Loop run: the pump's start dumped charge" |
| 3 | + output buffer | swap/3_buf | 67 ppm | 5.2 ps after 100 cycles | locked, still in its slow tail |
| 4 | + PFD | swap/4_pfd | 72 ppm | 5.6 ps after 100 cycles | locked, still in its slow tail |
| 5 | + pump | swap/5_cp | 20 ppm | 1.7 ps after 100 cycles | locked |
| 6 | + bias (stages behavioural) | swap/6_bias | 6.1 ppm | 0.18 ps, flat at cycle 80 | settled: spur -79.9 dBc, static phase error 2.1 ps |
| 7 | + stages, bias behavioural | swap/7_stage | 8.1 ppm | 0.29 ps, flat at cycle 120 | settled: spur -81.4 dBc, static phase error 0.9 ps |
| 8 | every block | tr/t4 | 8.4 ppm | 0.30 ps, flat at cycle 130 | settled: spur -80.4 dBc, static phase error 0.74 ps, 2.36 mW |

No swap broke the lock. What failed on the way was numerical or the bench's own, each with its
note: the behavioural ring's operating point, a time-step stop in mixed behavioural decks, the
start's charge dump, and runs voided on a recovered singular matrix ("Runner: a recovered
singular matrix voided runs"). Swaps 6 and 7 pair a transistor bias with behavioural stages and
the reverse: the behavioural stage and bias take the I-V tables of the bias's own diode stacks
(written into both views by `spice/behav/gen_ring_views.py`), so each reads the other's VP and
VN as the transistor cells do.
