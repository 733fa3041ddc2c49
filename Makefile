PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps check test layout layout-png pex signoff pending tune results crossings clamp-spread

check: test signoff pending

# the Python packages the measurements and tests import, installed where missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

# drawn core, GDS in build/gds
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# committed overview of the drawn core
layout-png:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout CORE_PNG=layout/core.png klayout -zz -r layout/core.py

# Magic's extraction of the drawn core, with the npn13G2 self-heating off as in
# the schematic and shorted dummies left out (tools/pex.py)
pex: layout
	signoff extract tools/magic.toml brokaw divider
	$(PYTHON) tools/pex.py brokaw divider

# Every configuration runs whole. SIGNOFF OPEN (all misses pending) exits 0;
# FAIL and ERROR stop the build.
signoff: deps pex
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

# outside CI: 40 mismatch runs of the limiter bench at each corner, about 240
# runs on two cores
clamp-spread: pex
	$(PYTHON) tools/clamp_spread.py -j 2
