# BORA make targets

# make test is the README's test command; make run is the main job.
PY      := .venv/bin/python
SIGNOFF ?= signoff

.PHONY: all test run venv unit signoff corners plots logic flow sdc-check power tuning bias-check filter-check clean

all: test

venv: $(PY)
$(PY): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PY)

# pytest, then the whole sign-off; only SIGNOFF PASS is signed off, and OPEN lists signoff/pending
test: unit signoff

unit: venv
	$(PY) -m pytest -q tests

signoff: venv
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not on PATH"; exit 1; }
	@echo "# open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending
	$(SIGNOFF) run signoff/bora.toml

# the main job: the transistor loop at tt, its figures, and the lock transient's plot
run: venv
	$(PY) benches/pll_bench.py --loop --corner tt --workdir build/run/tt --plot doc/plots/lock_tt.png

# the block measurements the logic bench closes round (model/corners/*.json, generated), then the
# model's plots from them
corners: venv
	for c in tt ss ff; do $(PY) benches/pll_bench.py --corner $$c --workdir build/corners/$$c \
	  --export model/corners/$$c.json || exit 1; done

plots: venv
	$(PY) -m model.plots

# the logic bench alone (bora_ctrl in Icarus, closed round the model at each corner)
logic: venv
	$(PY) benches/logic_bench.py --workdir build/logic

# the logic's stock OpenROAD flow on asap7, routed, into build/flow: slack, rule errors, power
flow: venv
	$(PY) flow/run_flow.py --workdir build/flow

# the SDC against the synthesised logic, pre-route, at the slow and fast Liberty (the SDC fault's own test)
sdc-check: venv
	$(PY) flow/sdc_check.py --workdir build/sdc

# power by block at the tt lock point (a design run, not signoff's): writes doc/power.md
power: venv
	$(PY) benches/power_split.py --corner tt --workdir build/power --doc doc/power.md

# the ring bias's 1:3 copies and supply slope, DC, at tt, ss and ff (the circuit faults' own test)
bias-check: venv
	$(PY) benches/bias_check.py

# the netlist's filter in the model at each corner's committed block measurements (the filter
# fault's own test; no simulation)
filter-check: venv
	$(PY) benches/filter_check.py

# frequency and Kvco against VCTRL, every code, tt, 40 C (a design run)
tuning: venv
	$(PY) benches/tuning_sweep.py --corner tt --temp 40 --workdir build/tuning \
	  --plot doc/plots/vco_kvco_tt.png

clean:
	rm -rf build
