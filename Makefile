# tiltproof-bias: tests, benches and sign-off of the 2.4 GHz derivative-superposition LNA

CONFIG  := signoff/lna.toml
PYTHON  ?= python3
BENCHES := sparam noise twotone idle replica loops poweron

.PHONY: check test signoff tt startup-tt study pending clean

# what CI runs
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the whole circuit at typical, bench by bench, with every figure printed
tt:
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || exit 1; done
	signoff sim $(CONFIG) startup --corner tt --at tramp=1e-6

# the auxiliary-type study (not a sign-off bench)
study:
	$(PYTHON) study/aux_type.py --jobs 4

clean:
	rm -rf build spec
