PYTHON ?= python3
CONFIG = signoff/mahpor.toml

.PHONY: check test layout layout-png signoff pending tune results

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# drawn core, GDS in build/gds
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# committed overview of the drawn core
layout-png:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout CORE_PNG=layout/core.png klayout -zz -r layout/core.py

# SIGNOFF OPEN (all misses pending) exits 0; FAIL and ERROR stop the build
signoff: layout
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff did not pass or stay open" >&2; exit 1; }
	signoff run signoff/core.toml | tee build/signoff_core.log
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "core signoff did not pass or stay open" >&2; exit 1; }

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

tune:
	$(PYTHON) tools/tune.py

results:
	$(PYTHON) tools/results.py
