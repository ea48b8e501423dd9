# tiltproof-bias: tests, benches and sign-off of the 2.4 GHz derivative-superposition LNA

CONFIG  := signoff/lna.toml
CONFIGS := signoff/lna_core.toml signoff/ds_out.toml signoff/ds_bias.toml $(CONFIG) signoff/lna_crossing.toml
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BENCHES := sparam noise twotone idle replica loops poweron

.PHONY: check test layout signoff tt startup-tt study pending clean

# what CI runs
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks into build/gds (KLayout's Python, not the venv's)
layout:
	$(PYTHON_EXE) layout/draw.py

# every configuration is run; the first failure fails the target at the end
signoff: layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the whole circuit at typical, bench by bench, with every figure printed
tt: layout
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done
	signoff sim $(CONFIG) startup --corner tt --at tramp=1e-6

# the auxiliary-type study (not a sign-off bench)
study:
	$(PYTHON) study/aux_type.py --jobs 4

# tracking against fixed follower gates, two-tone pair (a comparison, not part of the IP)
.PHONY: compare
compare:
	$(PYTHON) study/compare.py

# every bench at seven process, supply and temperature crossings (outside CI, about 20 CPU-minutes)
.PHONY: crossings
crossings:
	$(PYTHON) study/crossings.py

# the behavioural model for system simulation, compiled for ngspice's pre_osdi
.PHONY: model
model:
	mkdir -p build/model
	openvaf model/lna.va -o build/model/lna.osdi

# records too long for CI, on the model fitted at each corner (outside CI)
.PHONY: records
records:
	$(PYTHON) study/records.py

# short benches and the two-tone pair with wire resistance beside capacitance only (outside CI)
.PHONY: wire
wire:
	$(PYTHON) study/wire.py

# the IM3 at rf_out split into the input stage's part and the followers' own, nine points (outside CI)
.PHONY: split
split:
	$(PYTHON) study/split.py

# IM3 improvement and auxiliary current at each process, -40/27/85 C and 1.62/1.8/1.98 V (outside CI)
.PHONY: grid
grid:
	$(PYTHON) study/grid.py

# the model bench at the same points (outside CI)
.PHONY: grid-model
grid-model:
	$(PYTHON) study/grid.py --bench model --jobs 3

# the model bench with the transistors' two tones run to 1 us at ss, 1.8 V, -40 and 85 C (outside
# CI, over two CPU-hours); its report is build/signoff/settled/report.json
.PHONY: settled
settled: layout
	signoff run study/settled.toml

# M1 driven by its own terminal voltages, and g3 of M1 and M3 alone (outside CI)
.PHONY: probe
probe:
	$(PYTHON) study/probe.py
	$(PYTHON) study/probe.py --g3

# 30 mismatch samples of the two-tone pair at ss_cold, ff_hot and the ff, 27 C crossing (outside CI)
.PHONY: mismatch-records
mismatch-records:
	$(PYTHON) study/mismatch_records.py

# two-tone pair: cost of step, tolerances, solver and run length (outside CI, hours of CPU)
.PHONY: twotone-cost
twotone-cost:
	$(PYTHON) study/twotone_cost.py --jobs 4

# idle and 1 ms start-up benches before and after they were shortened (outside CI)
.PHONY: bench-cost
bench-cost:
	$(PYTHON) study/bench_cost.py

# the datasheet's plots from named runs (outside CI)
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
