PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: setup sim test check signoff plot twotone-tt detector-sweep clean

# PYTHON PACKAGES
# A stamp under build/ marks a machine whose Python already imports every package of requirements.txt.
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, skrf, pytest, matplotlib" 2>/dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, skrf, pytest, matplotlib"
	@touch $@

sim: setup
	signoff sim signoff/isalna.toml rf stab dc startup --corner tt --samples 0

test: setup
	$(PYTHON) -m pytest -q tests

check: test signoff

signoff: setup
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

plot: setup
	signoff sim signoff/isalna.toml rf --corner tt --samples 0
	$(PYTHON) doc/plots/response.py build/signoff/isalna.sim.rf/spec/rf/tt doc/plots/response_tt.png

twotone-tt: setup
	signoff sim signoff/isalna.toml twotone_transistor --corner tt

detector-sweep: setup
	signoff sim signoff/isalna.toml detector_sweep --corner slow_cold,fast_hot

clean:
	rm -rf build
