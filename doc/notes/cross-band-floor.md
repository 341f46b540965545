# Model bench: the band run stopped at the ff_rhi crossing

**Failure.** The model bench at the crossing case ff_rhi (ff, 0.735 V, -40 C, rscale 1.2,
cscale 1.1; `signoff sim signoff/crossings.toml model --corner ff_rhi --at wscale=1`, sources of
commit d92f71e) stopped in its band run: `bands: step 19 (code 3, VCTRL 0.58652 V): 2 rising
edges` (build/l/model_ff_rhi). No model row was printed.

**Cause.** Each step of the band run measures three periods of `f_floor(code)` =
1.35 + 0.19 x code GHz (benches/osc_bench.py), a floor set from the tt, ss and ff runs of
2026-12-20. At ff_rhi the resistors are 20 % high at the fast corner's supply, and the window
reaches 0.64 V; there the control PMOS is nearly off, and every code from 2 to 15 runs 1 to 6 %
under its floor at VCTRL 0.5865 and 0.64 V (code 3: 1.883 GHz against 1.920; code 12: 3.458
against 3.630; `build/l/floor_check.py` on the run's ring.raw). Three floor periods of a slower
ring hold two or three rising edges, by phase; step 19 held two, and the bench raised. The ring
runs at every step of the run: the block works, the bench's floor does not hold there.

**Fix.** The ring runs of the oscillator and model benches (bora/oscsim.py run_steps,
bora/blocks_loop.py ring_run) run the steps short of edges again, twice and then four times as
long, before they raise; the floor stays, so no other run grows. On the quieter bias the model
bench at ff_rhi ran through and met every row (build/lead/cross/model_ff_rhi), and the
oscillator bench there reran one step at -40 C (build/l/osc_ff_rhi, run bands_tm40_long1). A
copy with `f_floor` x 0.85 had also run through (build/l/srcp, build/l/diag_floor_model_ff_rhi).
