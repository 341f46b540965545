# Logic: CKOEN stayed high in WAIT_LOCK after a persistent error with AR clear

**Failure.** With CTRL.AR clear, a persistent count error while locked (FB stopped, or the loop
railed slow or fast) left `ckoen` high with `locked` low for as long as the logic waited in
WAIT_LOCK. The new logic-bench cases no_ar_fb_stopped, no_ar_railed_slow and no_ar_railed_fast, at
tt, ss and ff with N = 14, failed all nine on the committed RTL: the CKOEN monitor at the first
window end of the fault ("REF edge 737: ckoen high while locked is low" at ff; runs
build/h1/old_rtl and build/h1/old_rtl_twin, the second with the committed twin as well), and each
case's own check with the monitor off ("cycle 737: ckoen high as locked fell",
build/h1/old_rtl_twin_nomon, a copy only). The twin's new tests failed the same way on the
committed twin (build/h1/old_twin_pytest.out: 4 failed). With FB stopped at ff, band 4, the
model's ring ran at 4.72 GHz, 35 % over N x fref, with VCTRL at 0 V (build/h1/logic_dev2).

**Cause.** The lock state's persist branch cleared `locked` and, only with AR set, went to the
relock, which clears CKOEN; with AR clear it went to WAIT_LOCK, which clears neither, and the
WAIT_LOCK's no-lock branch then raised only `lol`. No case ran with AR clear, and the bench's
check on CKOEN allowed it high after any lock since the last search.

**Fix.** The persist branch clears CKOEN with `locked`, with AR set or clear, in rtl/bora_ctrl.sv
and in the twin. Twelve cases with AR clear (three persistent faults and a lone slip at each
corner), and a monitor in the harness that fails a case at any REF edge with `ckoen` high and
`locked` low, at the logic's own ports. The nine persist cases pass (build/h1/logic_final.out, the
logic bench on a copy of the committed tree with this change, build/h1/final_tree); once the fault
is gone, the loop locks again in WAIT_LOCK in the same band, with `locked` and `ckoen` rising on
the same edge.
