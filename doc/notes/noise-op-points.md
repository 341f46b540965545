# Model bench: the ring's supply sensitivity and the bias's noise came from one lock point

**Failure.** The model bench measured the ring's 20 MHz supply sensitivity S (VCTRL held
against VDD), the gate sensitivities a and b and the bias's noise at N = 16's lock point alone,
and took them for every N, trim code and ICP code that it judges (the CI run of commit 8be8dfd,
build/ci/8be8dfd/spec/model/tt, ss, ff: dj 4.54, 3.77, 8.73 ps; rj 2.82, 3.50, 2.44 ps). The
oscillator bench's pushing at the worst lock point was 1.4 to 3.8 times that S (tt 0.136
against 0.086 %/%, ss 0.261 against 0.069, ff 0.241 against 0.172), and the ss_cold crossing
read 12.4 ps where the model bench printed 3.77 ps at ss.

**Cause.** One ring run and one .noise at one point. S moves with code and VCTRL: over the
eight points that the search and a drift reach at ss it runs from 0.019 %/% (code 6, 0.2946 V)
to 0.213 (code 10, 0.2173 V); at ff from 0.156 to 0.245 over ten points (build/h3/model_ss,
model_ff).

**Fix.** `bora.modelbench.judged_points` lists each point that the model judges (every lock
point of `bora_model.lock_points` at every ICP code, where `bora_model.judged` places it;
distinct code and VCTRL only: 5, 8 and 10 at tt, ss and ff). One ring run steps code and VCTRL
through them (the N = 16 lock point first); at each, the +-2 mV gate offsets give a and b, and a
5 mV tone on VDD is read over 8 ns about its rising zero crossing by a fit with its frequency
known (`tone_fit`: the edge times in the phase domain, with the step grid's pattern; the ring's
quadratic pushing cancels about the zero crossing). The +-2 % VDD steps run alone at the lock
point (note "Noise bench: the pushing steps read a wandering frequency at ff"). The one noise
deck moves the bias to each point and takes the .noise of its own y = a v(VN) + b v(VP). Blocks
carries each point (`OpSupply`: code, VCTRL, f, I_BCP, S, a, b, bias_sy) in `points`, written
to and read from JSON; the model takes each judged point's own S in dj and its own bias noise in
rj, raises where a judged point has none, and its '#' lines list every point with its S, a, b,
worst dj and worst rj with the bias's share. Own tests: tests/test_model_ops.py.

Runs of the model bench, `signoff sim signoff/bora.toml model --corner C --at wscale=1`, three at
once on a machine at a load of about 5 (build/h3/model_tt, model_ss, model_ff); against the CI
run of 8be8dfd:

| corner | dj_pp_ps, old / new | where the new lies (N, code, VCTRL, ICP) | rj_rms_ps, old / new | where |
|---|---|---|---|---|
| tt | 4.54 / 4.88 | 14, 5, 0.3538 V, 3 (greater current) | 2.82 / 2.82 | 14, 5, 0.3538 V, 0 |
| ss | 3.77 / 10.98 | 18, 10, 0.2173 V, 3 | 3.50 / 3.34 | 14, 6, 0.2946 V, 0 |
| ff | 8.73 / 12.35 | 18, 7, 0.3317 V, 3 | 2.44 / 2.40 | 14, 4, 0.3854 V, 0 |

dj rises at every corner, most at ss (S 0.213 at code 10, 0.2173 V, where N = 16's point read
0.069). rj falls at ss and ff: the old worst points now take their own bias noise, less than
N = 16's (ss: N 18, code 10 at 0.2173 V, 3.50 to 3.20 ps, its a and b 3.80 and -3.63 /V
against 4.47 and -4.14; ff: N 14, code 4 at 0.3854 V, 2.44 to 2.40 ps, df/f 3.7e-15 against
4.95e-15 /Hz at 10 kHz). Both rows stay met (35 and 5 ps; the 4 ps stretch too). bw, phase
margin, lock time and divider margin are as before.

The cuts that pay for it: the tone read over 8 ns instead of 50 ns, VCTRL and code stepped in
one run, the frequency and I_BCP read in the tone's window instead of a window of their own, the
step 50 to 58 a cycle of the fastest point instead of 50 at 4 GHz. At the N = 16 point, the old
whole-period runs (build/h_model/ab_final_tt, ss, ff) against build/h3/model_tt, ss, ff: S 0.0861
/ 0.0887, 0.0690 / 0.0687, 0.1718 / 0.1800 %/%; a 6.16 / 5.92, 4.45 / 4.47, 8.23 / 7.42 /V;
b -5.71 / -5.64, -4.14 / -4.14, -6.85 / -6.70 /V; pushing at DC -0.0872 / -0.0849, +0.0666 /
+0.0685, -0.1636 / -0.1648 %/%. The model's figures at that point, from
model/corners/C.json (`make corners`, build/corners/tt, ss, ff) with the point's S and bias
spectrum from the old run or the new (`build/h3/dev/cut_compare.py`): dj 4.54 / 4.67, 3.77 /
3.76, 8.64 / 9.05 ps, against a tenth of the margin of 3.0, 3.1 and 2.6 ps; rj 2.63 / 2.59,
3.15 / 3.15, 2.26 / 2.20 ps, against a tenth of the 4 ps stretch goal's margin of 0.12, 0.05
and 0.16 ps.

CPU: the noise and supply part took 0.84, 1.11 and 1.37 CPU-minutes at tt, ss and ff (ring
runs 29.6, 46.3 and 60.6 CPU-s with the pushing run) against 0.74, 0.58 and 0.60 alone before
(build/h_model/ab_final_tt, ss, ff); the whole model bench 3.48, 3.79 and 3.84 CPU-minutes,
its loop part 2.46, 2.47 and 2.30 (2.89, 3.32, 2.88 in the runs before, whose code for that part
differs only in its failure paths: the difference is the machine's load). These runs were not
alone on the machine; no run alone was made. The CI run's split is in the README, "CI time".

Left open: the gate offsets' reads of a and b move by up to 9 % with the step grid's phase at
4.5 GHz (same note as the pushing steps; ff's two 4.5 GHz points read curvatures of 17 and 22 %
of the step), and the ring's own noise (ISF and node noise), the divider's, buffer's, PFD's and
pump's terms are still measured at N = 16's lock point alone.
