# Merge: three breaks between the fractional mode's parts, found before or by CI

**Failure.** Built on separate branches, the parts of the fractional mode's first half broke each
other where they met:
- the model bench stopped on a NameError in the PFD's bisection deck (`bora/pfd.py`): the offset's
  rework had given the charge-curve deck `ibcp` and `vc` options and left the bisection deck naming
  them (`make corners`, build/corners, 2026-12-23);
- the divider bench stopped on "too few parameters for subcircuit type bora_pfd" at every corner:
  its PFD load was written before the offset added FRACEN and OFS (a patched copy, /tmp/fc1);
- the CI run of 33e080b stopped on two fault patches, rebased on the changed divider and logic,
  whose first lines (the deliberate-test-bug header) the rebase had dropped: the shell wrote the
  new diff over the file that it read the header from (build/ci/33e080b; its 29 spec rows passed).

**Cause.** No run of the merged tree before CI exercised those paths: the bisection deck runs only
in the model and loop benches, the divider bench only in its own, and a patch's header only in
signoff's faults check.

**Fix.** The bisection deck takes its constants again; the divider bench's PFD instance has the
new ports; the headers came back from the commit before the rebase. After the merge, `make corners`,
the logic bench, the divider bench at tt and each planted fault on a patched copy were run before
the clean-clone CI run of 626eb55 (SIGNOFF PASS, faults 8 of 8).
