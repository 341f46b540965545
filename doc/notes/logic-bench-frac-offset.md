# Logic bench: a refused-FRAC case ran its fractional loop with no pump offset

**Failure.** The first cut of frac_refused failed "no fractional lock" (build/logic_frac,
2026-12-23): after the refused writes at N = 18 it wrote 16 + 0x4CCD/2^16, and the loop never
read locked.

**Cause.** The case started from the integer helper `locked`, whose loop takes the corner's Blocks
as they are, and the corner files have no pump offset yet (pfd.t_off = 0). Without the offset the
phase sits on both sides of REF, REF reads high at some FB edges, and the fractional lock window
is never clean: the logic did as designed.

**Fix.** Every case that enters fractional mode builds its loop from `frac_blocks`: the corner's
own offset, or 0.8 ns where the corner has none measured.
