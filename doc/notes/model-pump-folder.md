# Model bench: the noise part's pump run overwrote the pump sweep's folder

**Failure.** In every model bench run the folder "pump", which the block measurements name as
the run of the pump curves (Blocks.runs["pump"], from bora.blocks_loop.measure_pump), held the
deck and log of another run: the noise part's PFD and pump against VDD
(bora.blocks_noise.pump_supply), with only the sweep's window.raw left beside them
(build/h_model/base_tt/spec/model/tt/pump, whose deck.sp opens "BORA PFD and pump against VDD").

**Cause.** Both runs took the name "pump", and the noise part runs second.

**Fix.** The model bench runs pump_supply as "pump_supply" (PUMP_RUN in bora/blocks_noise.py),
and its block measurements name that folder for supply.pfd_pump and noise.pfd_jitter; "pump"
keeps the sweep (build/h_model/final_tt/spec/model/tt/pump and pump_supply). No figure moves:
the runs are the same, in other folders.
