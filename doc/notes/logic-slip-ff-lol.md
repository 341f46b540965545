# Logic: a lone slip at ff raised no lol

**Failure.** no_ar_slip_ff (N = 14, one FB edge dropped while locked, AR clear) failed "lol low two
windows after the slip" (build/h1/logic_dev2, and build/h1/logic_final.out on a copy of the
committed tree with the CKOEN fix). `locked` and `ckoen` stayed high throughout, as they must. The
twin closed round the model's loop showed the same at ff for N = 14 to 18 and slips at four
points of a window, with the ring up to 8.0 to 8.2 % fast after the slip; at tt and ss every such
slip raised lol (build/h1/replay/slip_scan.out). AR plays no part: the branch is the same with AR
set, and slip_once runs only at tt.

**Cause.** At ff the loop wins the dropped edge back within the same window, so every window
counts W; the sum of c - W stays 0, and the windows that saw LKW only count towards the P
unsettled windows in a row, which the next good window clears. lol rose only on a sum nonzero at
two window ends, so a slip that the plan says raises lol went unflagged.

**Fix.** A locked window end that saw LKW raises lol too (rtl/bora_ctrl.sv and the twin
model/bora_seq.py): a slip is a phase error of a whole ring period, far past the lock window, and
a settled loop never shows LKW. `locked` and CKOEN stay as they were, as for any lone slip.
First tried on a copy (build/h1/prop_lol_lkw: 47 of 47 cases and the twin's tests passed); in the
product, the logic bench passed all 47 cases (build/i14/logic, with the block measurements of
model/corners regenerated for the operating-point change), and the routed flow closed with setup
slack 0.169 ns and hold slack 0.020 ns, 1251 cells and no rule error (build/i14/flow).
