PYTHON ?= python3
CONFIG = signoff/mahpor.toml

.PHONY: check test signoff pending tune results

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN (all misses pending) exits 0; FAIL and ERROR stop the build
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass or stay open" >&2; exit 1; }

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

tune:
	$(PYTHON) tools/tune.py

results:
	$(PYTHON) tools/results.py
