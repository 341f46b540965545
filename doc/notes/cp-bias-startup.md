# bora_cp: a self-biased cascode loop with a zero-current solution

**What failed.** In an early cut the PMOS cascode bias PC came from a diode fed by an NMOS mirror
of NG, and NG came from the reference branch whose PMOS copy was cascoded by PC. The DC operating
point at tt (I_BCP an ideal 50 uA sink) settled with PC = 0.675 V: every PMOS cascode off, no
current in the reference branch, and IBCP pulled to -1.9 V by the sink (build/dev/pump/dbg.py,
2026-12-20). DN gave no current at all.

**Cause.** A loop PC -> reference cascode -> NG -> PC-diode feed -> PC, in which each stage needs
current from the one before, has a solution with no current anywhere.

**Fix.** PC's diode is fed by an NMOS mirror of the NC diode, and NC's diode by a PMOS mirror of
IBCP itself (spice/bora_cp.sp, NPbn, NNbn, NNbp, NPbp): no bias loop passes through a cascode that
it biases. When IBCP sits high (no current), NPbn is hard on, NC rises, PC falls and the input
cascode conducts, so the bias's sink always starts the pump.
