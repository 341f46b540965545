# Tests: pytest.approx passed figures a factor of 2 off

**Failure.** A planted factor of 2 in the model's R1 noise (4kT made 2kT) and an N where the pump
noise has N^2 left tests/test_model.py passing (the mutation runs of build/a/mut, mutate.sh).

**Cause.** pytest.approx adds an absolute tolerance of 1e-12 to its relative one. A noise PSD in
rad^2/Hz, a time in seconds or a current in amperes is far below 1e-12, so any value of that size
compares equal.

**Fix.** Every approx in tests/test_model.py and tests/test_loopsim.py states abs (0 unless a
tolerance in the quantity's unit is meant). The mutation runs then failed on each of the fifteen
planted faults (build/a/mut).
