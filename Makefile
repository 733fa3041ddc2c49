PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending tune results crossings

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole. SIGNOFF OPEN (all misses pending) exits 0;
# FAIL and ERROR stop the build.
signoff:
	mkdir -p build
	@[ -n "$(CONFIGS)" ] || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$name.log; \
	    tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' \
	        || { echo "$$config did not pass or stay open" >&2; exit 1; }; \
	done

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

tune:
	$(PYTHON) tools/tune.py

results:
	$(PYTHON) tools/results.py

# outside CI: each block's shortest bench at the crossing corners
crossings:
	$(PYTHON) tools/crossings.py
