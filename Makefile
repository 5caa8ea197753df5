PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONPATH := $(CURDIR)

.PHONY: sim test check signoff plot twotone-tt detector-sweep clean

sim:
	signoff sim signoff/isalna.toml rf stab dc startup --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

plot:
	signoff sim signoff/isalna.toml rf --corner tt --samples 0
	$(PYTHON) doc/plots/response.py build/signoff/isalna.sim.rf/spec/rf/tt doc/plots/response_tt.png

twotone-tt:
	signoff sim signoff/isalna.toml twotone_transistor --corner tt

detector-sweep:
	signoff sim signoff/isalna.toml detector_sweep --corner slow_cold,fast_hot

clean:
	rm -rf build
